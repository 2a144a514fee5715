"""One module per primitive; each draws with klayout.db only (no kit PCell, no kit cell)."""
