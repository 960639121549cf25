#!/usr/bin/env python3
"""Figures of the supply bench from the supply.txt the deck wrote in $SIGNOFF_DIR (or the folder given)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lubeloop.supply import post

sys.exit(post())
