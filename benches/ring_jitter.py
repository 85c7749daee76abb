"""Command of the ring_jitter bench: runs every ring at $SIGNOFF_CORNER and prints its figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from thadl.bench.ring_jitter import main  # noqa: E402

sys.exit(main())
