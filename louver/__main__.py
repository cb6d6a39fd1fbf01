import sys

from louver.cli import main

sys.exit(main())
