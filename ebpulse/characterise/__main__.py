import sys

from ebpulse.characterise.run import main

sys.exit(main())
