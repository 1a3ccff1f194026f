import sys

from . import _main

sys.exit(_main(sys.argv[1:]))
