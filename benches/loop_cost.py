import sys
from . import loop
from measure import MeasureError
loop.SETTLE_LIMIT = 0.3e-6
try:
    loop.main()
except MeasureError as error:
    print(f"loop bench failed: {error}", file=sys.stderr)
    sys.exit(1)
