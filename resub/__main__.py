"""resub entry point"""

import sys

from resub.cli import main

sys.exit(main())
