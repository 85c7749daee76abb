"""Post script of the delay_cells bench: prints its figures from $SIGNOFF_DIR/run.log"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from thadl.bench.delay_cells import main  # noqa: E402

sys.exit(main())
