"""Print a bench's figures from its waveform: python3 -m measure BENCH [options]."""

import sys

from measure.cli import main

sys.exit(main())
