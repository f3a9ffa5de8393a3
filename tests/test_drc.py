"""The DRC step's reading of the kit deck's runs: a deck run that died is run again (at most
CRASH_RERUNS times) and is never read as clean; the verdict is the run that finished.
The kit deck is replaced by a stand-in that writes what run_drc.py writes (a stdout, an lyrdb)."""
import subprocess

import pytest

from signoff import drc

DIED = "ERROR | main generated an exception: Command 'klayout -b ...' returned non-zero exit status 11."


def fake_deck(outcomes: list[str]):
    """A run_kit_deck stand-in: each call takes the next outcome, 'died', 'clean' or a rule name
    (one marker of that rule)."""
    import klayout.rdb as rdb
    calls = iter(outcomes)

    def run(script, args, run_dir, step, topcell):
        kind = next(calls)
        (run_dir / "run_drc.stdout").write_text(kind)
        (run_dir / "lc_core_lc_core_main.log").write_text(kind)
        if kind == "died":
            return subprocess.CompletedProcess([], 0, stdout=DIED, stderr="")
        db = rdb.ReportDatabase("drc")
        if kind != "clean":
            cell = db.create_cell("lc_core")
            item = db.create_item(cell.rdb_id(), db.create_category(kind).rdb_id())
            item.add_value(1.0)
        db.save(str(run_dir / "lc_core_lc_core_full.lyrdb"))
        return subprocess.CompletedProcess([], 0 if kind == "clean" else 1, stdout="", stderr="")
    return run


@pytest.fixture
def gds(tmp_path):
    f = tmp_path / "lc_core.gds"
    f.write_bytes(b"stand-in")  # the stand-in deck never reads it
    return f


@pytest.mark.parametrize("outcomes,violations", [(["died", "clean"], 0), (["died", "died", "M1.b"], 1)])
def test_a_dead_deck_run_is_run_again(monkeypatch, tmp_path, gds, outcomes, violations):
    monkeypatch.setattr(drc, "run_kit_deck", fake_deck(outcomes))
    s = drc.run_drc(gds, tmp_path / "run", topcell="lc_core")
    assert s["violations"] == violations and len(s["deck_runs_died"]) == len(outcomes) - 1, s
    assert (tmp_path / "run" / "run_drc.stdout").read_text() == outcomes[-1]
    for k in range(1, len(outcomes)):  # each dead run kept whole, apart from the verdict's
        assert (tmp_path / "run" / f"died{k}" / "lc_core_lc_core_main.log").read_text() == "died"


def test_a_deck_that_keeps_dying_has_no_verdict(monkeypatch, tmp_path, gds):
    assert drc.CRASH_RERUNS == 2
    monkeypatch.setattr(drc, "run_kit_deck", fake_deck(["died"] * 3 + ["clean"]))
    with pytest.raises(drc.DrcError, match="died 3 times in a row"):
        drc.run_drc(gds, tmp_path / "run", topcell="lc_core")
    assert not (tmp_path / "run" / "drc_summary.json").exists()
