#!/usr/bin/env python3
"""Figures of the settle bench from the records and run.sp in $SIGNOFF_DIR (or the folder given)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lubeloop.settle_bench import post

sys.exit(post())
