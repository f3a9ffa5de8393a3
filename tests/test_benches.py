"""A bench that fails to run or to produce its measurement fails, and says where."""
import pytest

from orrery import measure, ngspice

CASES = __import__("pathlib").Path(__file__).parent / "cases"


@pytest.mark.parametrize("case, needle", [
    ("dead_core.spice", "no oscillation"),
    ("broken_core.spice", "ngspice.log"),
])
def test_failing_bench_raises(need_kit, tmp_path, case, needle):
    with pytest.raises(ngspice.BenchError, match=needle):
        measure.measure_core(CASES / case, tmp_path, corners=("tt",), benches=("tran",))


def test_fixups_name_every_varactor():
    text = "XC3 outp vtune outn vss sg13_hv_svaricap w=9.74u l=0.3u Nx=10\nXM1 a b c d sg13_lv_nmos\n"
    assert ngspice.kit_fixups(text).splitlines()[2:] == ["altermod xdut.xc3:dsubw tlevc=1"]


def test_results_parse():
    rows = ngspice.parse_results("junk\nRESULT vtune=1.2 f0=2.0E+10 amp=1.1 power=0.0036\n")
    assert rows == [{"vtune": 1.2, "f0": 2e10, "amp": 1.1, "power": 0.0036}]
    with pytest.raises(ngspice.BenchError, match="unparsable"):
        ngspice.parse_results("RESULT f0=abc\n")
