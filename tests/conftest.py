# ==============================================================================
# conftest.py      markers of the project's tests
# ==============================================================================


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: a short ngspice run without the kit")
