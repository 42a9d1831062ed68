# pytest set-up


# Run the open DN switch's start first, the longest test, so that it does not end the run alone
# on one core.
def pytest_collection_modifyitems(items):
    items.sort(key=lambda item: "test_startup_dn_open" not in item.nodeid)
