#!/usr/bin/env python3
"""Figures of the ota_step bench from the step.txt the deck wrote in $SIGNOFF_DIR (or the folder given)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lubeloop.step import post

sys.exit(post())
