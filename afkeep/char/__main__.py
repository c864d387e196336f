import sys

from .characterise import main

sys.exit(main())
