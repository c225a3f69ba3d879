"""Test set-up shared by every module."""

import os

from serac import params


def pytest_configure(config):
    # Test folders go under build/ in this tree rather than the shared temp folder, so that
    # runs in two clones at once never clean up each other's folders.
    if not config.option.basetemp:
        os.makedirs(os.path.join(params.ROOT, "build"), exist_ok=True)
        config.option.basetemp = os.path.join(params.ROOT, "build", "pytest")
