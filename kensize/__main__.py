# ============================================================================
# __main__.py  Entry point for python -m kensize
# ============================================================================

import sys

from kensize.cli import main

sys.exit(main())
