import pytest

from bit_loom.characterise.pool import workers


# pytest -n auto takes as many workers as the ngspice pool, the cores that this process may run
# on. xdist would count every physical core of the machine once psutil is installed.
@pytest.hookimpl(optionalhook=True)
def pytest_xdist_auto_num_workers(config):
    return workers()
