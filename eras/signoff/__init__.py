"""Sign-off with the kit's own decks (run_drc.py, run_lvs.py) and extraction with Magic."""
