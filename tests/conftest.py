from pathlib import Path

import pytest

from icwear import kit
from icwear import profile as profile_module
from icwear.spice import engine as engine_module

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="session")
def engine(build):
    return engine_module.local(build, build / "cache")


@pytest.fixture(scope="session")
def typ():
    return kit.corner("typ_1p20V_25C")


def load_profile(name):
    return profile_module.load(CASES / name)
