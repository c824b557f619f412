import sys

from lanexp.cli import main

sys.exit(main())
