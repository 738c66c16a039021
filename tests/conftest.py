# Test configuration

import sys
from pathlib import Path

# put the repository root on the path so that `import model` works from any folder
ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
