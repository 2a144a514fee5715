# ==============================================================================
# __init__.py
# Drawing modules, one per primitive.
# ==============================================================================

# Each module draws with klayout.db alone and places no kit PCell or kit cell.
