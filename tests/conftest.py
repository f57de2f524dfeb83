import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))


def pytest_collection_modifyitems(config, items):
    """The whole sign-off run is by far the longest test: it goes first, so that pytest-xdist hands it to a
    worker at once instead of after that worker's share of the block benches."""
    items.sort(key=lambda item: 0 if "test_signoff" in item.nodeid else 1)
