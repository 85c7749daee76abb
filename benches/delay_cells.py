"""Command of the delay_cells bench: runs every cell at $SIGNOFF_CORNER and prints its figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from thadl.bench.delay_cells import main  # noqa: E402

sys.exit(main())
