# ==============================================================================
# conftest.py
# Shared pytest set-up, the slow marker.
# ==============================================================================


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs signoff extract and ngspice (a few seconds); run by default")
