import sys

from pulse_rails.noise.report import main

sys.exit(main())
