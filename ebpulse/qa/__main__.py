import sys

from ebpulse.qa.findings import main

sys.exit(main())
