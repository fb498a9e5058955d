import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from lpf3.sharebench import main  # noqa: E402

sys.exit(main())
