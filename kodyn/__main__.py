import sys

from kodyn.cli import main

sys.exit(main())
