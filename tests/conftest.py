"""Test settings for hespix."""


def pytest_configure(config):
    # list every expected failure (a cell not built yet) in the summary, even under -q
    if "x" not in config.option.reportchars:
        config.option.reportchars += "x"
