# Power model entry point

import sys

from model.cli import main

sys.exit(main())
