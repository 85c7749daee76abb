"""Post script of the ring_jitter bench: prints its figures from the waveforms in $SIGNOFF_DIR"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from thadl.bench.ring_jitter import main  # noqa: E402

sys.exit(main())
