"""Test order"""

# Start the longest test first: it takes minutes on its own, and parallel
# workers would otherwise sit idle waiting for it at the end of the run.
LONGEST_FIRST = ("tests/test_sizing.py::test_make_sizes_reproduces_the_committed_file",)


def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: item.nodeid not in LONGEST_FIRST)
