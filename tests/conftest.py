# Shared test fixtures

import os

import pytest

from censusgate import rules as kit_rules


# Start one worker a core that this process may run on, so that taskset -c 0,1 gives two
def pytest_xdist_auto_num_workers(config):
    return len(os.sched_getaffinity(0))


@pytest.fixture(scope="session")
def rules():
    return kit_rules.load()
