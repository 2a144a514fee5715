"""Shared pytest set-up: the `slow` marker (runs that call signoff extract and ngspice; they run in `pytest -q`)."""


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs signoff extract and ngspice (a few seconds); run by default")
