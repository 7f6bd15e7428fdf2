import sys

from ebes.cli import main

sys.exit(main())
