"""Post script of the dlypair_skew bench: prints the skew and each line's delay of one run"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from thadl.bench.dlypair_skew import main  # noqa: E402

sys.exit(main())
