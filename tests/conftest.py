# ------------------------------------------------------------------------------
# conftest.py
# Markers of the test suite
# ------------------------------------------------------------------------------


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: clones the project and builds its own environment (minutes)")
