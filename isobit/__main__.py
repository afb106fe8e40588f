import sys

from isobit.cli import main

sys.exit(main())
