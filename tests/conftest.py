import json
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from orrery import kit  # noqa: E402

CI = kit.BUILD / "ci"


@pytest.fixture(scope="session")
def need_kit():
    """In CI a missing kit is a failure, reported as nokit."""
    try:
        return kit.pdk_root()
    except kit.NoKit as e:
        pytest.fail(str(e))


@pytest.fixture(scope="session")
def flow_result(need_kit):
    """The whole main job, once, in build/ci (the committed report is not touched)."""
    from orrery import flow
    return flow.run(CI / "main", write_report=False, c_view_pn=flow.CI_C_VIEW_PN)


@pytest.fixture(scope="module")
def run(flow_result):
    """The signed-off files of CI's flow run: GDS, CDL and the kit LVS's lvsdb."""
    o = flow_result.out
    files = {"gds": o / "layout" / "lc_core.gds", "cdl": o / "netlist" / "lc_core.cdl",
             "lvsdb": o / "lvs" / "lc_core.lvsdb"}
    missing = [str(p) for p in files.values() if not p.is_file()]
    assert not missing, f"flow run {o} lacks {missing}"
    return files


@pytest.fixture(scope="module")
def scratch(request):
    """A fresh scratch folder for the test module: build/ci/<module name without test_>."""
    import shutil
    d = CI / request.module.__name__.removeprefix("test_")
    shutil.rmtree(d, ignore_errors=True)  # kit decks need fresh run folders
    d.mkdir(parents=True)
    return d


@pytest.fixture(scope="session")
def tank_tt(need_kit):
    """The tank, its parts and the pair's noise at tt, measured once (build/ci/tank)."""
    from orrery import tank
    root = CI / "tank"
    return tank.measure(root, "tt"), root


def record(name: str, data: dict) -> None:
    """Results the CI summary prints after the tests (build/ci/<name>.json)."""
    CI.mkdir(parents=True, exist_ok=True)
    path = CI / f"{name}.json"
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1))
    tmp.replace(path)
