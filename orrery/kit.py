"""The one place that knows the kit: paths, corners, device names, tool environment.

Everything else asks this module; nothing else hard-codes a kit path.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

PDK = "ihp-sg13g2"
REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"


class NoKit(RuntimeError):
    """The process kit is not installed where $PDK_ROOT says."""


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / PDK / "libs.tech").is_dir():
        raise NoKit(f"nokit: {root / PDK} not found (set PDK_ROOT to the folder holding {PDK})")
    return root


def pdk_dir() -> Path:
    return pdk_root() / PDK


def tech(*parts: str) -> Path:
    return pdk_dir() / "libs.tech" / Path(*parts)


# --- tools -------------------------------------------------------------------
def spiceinit() -> Path:
    return tech("ngspice", ".spiceinit")


def models_dir() -> Path:
    return tech("ngspice", "models")


def xschemrc() -> Path:
    return tech("xschem", "xschemrc")


def klayout_path() -> Path:
    return tech("klayout")


def drc_script() -> Path:
    return tech("klayout", "tech", "drc", "run_drc.py")


def lvs_script() -> Path:
    return tech("klayout", "tech", "lvs", "run_lvs.py")


def magicrc() -> Path:
    return tech("magic", f"{PDK}.magicrc")


def magic_extract_tech() -> Path:
    return tech("magic", f"{PDK}-extract.tech")


def kit_python() -> str:
    """The Python with the klayout module that the kit's run_drc.py / run_lvs.py want."""
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def tool_env(run_dir: Path | None = None) -> dict[str, str]:
    """Environment for every kit tool: PDK set here (the machine default is sky130A)."""
    env = dict(os.environ)
    home = env.get("HOME", "")
    if not (home and os.path.isdir(home) and os.access(home, os.W_OK)):
        # xschem, KLayout and Magic write their dot-folders under HOME and fail without one
        # (CI may run with HOME unset or pointing at nothing): a private one under build/
        home = str(REPO / "build" / "home")
        os.makedirs(home, exist_ok=True)
    env["HOME"] = home
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = PDK
    env["KLAYOUT_PATH"] = str(klayout_path())
    env["OMP_NUM_THREADS"] = "1"
    if run_dir is not None:
        env["TMPDIR"] = str(run_dir)  # the PCell library writes temporaries here
    return env


# --- devices -----------------------------------------------------------------
NMOS_LV = "sg13_lv_nmos"
PMOS_HV = "sg13_hv_pmos"
VARICAP = "sg13_hv_svaricap"
CMIM = "cap_cmim"
INDUCTOR = "inductor"  # LVS model name of the inductor2 PCell
RHIGH = "rhigh"  # high-value poly resistor (gate, well and bias feeds of the coupling switch)
WELL_DIODE = "ddnwpsub"  # kit n-well/p-substrate junction model: stand-in for a floating well

VDD = 1.2  # V, core supply
VBULK = 2 * VDD  # V, the coupling switches' n-well rail (the specification's 2*VDD)
VTUNE_RANGE = (0.0, VBULK)  # V, varactor control: 0 .. 2*VDD, the switches' rail


# --- metal (RC) corners --------------------------------------------------------
# The kit's Magic extraction tech carries one typical variant and four RC variants of its
# `ngspice` style: (hrhc) high R high C, (lrlc) low R low C, and the two mixed ones. Wire
# R and C are extracted, and the coil model's TopMetal2 sheet is read, from the same variant.
RC_STYLE = "ngspice"
RC_LABEL = {"": "typical", "hrhc": "slow (high R, high C)", "lrlc": "fast (low R, low C)"}


def rc_table(variant: str) -> dict[str, dict[str, float]]:
    """One RC variant of the kit's Magic extraction tech ('' is the typical one):
    {'sheet': {magic metal type: ohm/sq}, 'contact': {magic contact type: ohm per cut}},
    e.g. sheet['metal7'] 0.011 (TopMetal2), contact['via1'] 9.0 (the tech file says mOhm)."""
    path = magic_extract_tech()
    active, out = False, {"sheet": {}, "contact": {}}
    for raw in path.read_text(errors="replace").splitlines():
        words = raw.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            names = {v.strip("()") for v in " ".join(words[1:]).split(",")}
            active = variant in names or "*" in words[1:]
        elif active and words[0] == "resist" and len(words) >= 3 and "/metal" in words[1]:
            out["sheet"][words[1].split("/")[1]] = float(words[2]) / 1000.0
        elif active and words[0] == "contact" and len(words) >= 3:
            out["contact"][words[1]] = float(words[2]) / 1000.0
    if "metal7" not in out["sheet"] or "via1" not in out["contact"]:
        raise NoKit(f"{path}: no TopMetal2 (metal7) sheet or via1 resistance for RC variant ({variant})")
    return out


def metal_sheets(variant: str) -> dict[str, float]:
    """{magic metal type: sheet resistance in ohm/sq} of one RC variant (TopMetal2 is metal7)."""
    return rc_table(variant)["sheet"]


# --- corners -----------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    mos: str  # section of cornerMOSlv.lib / cornerMOShv.lib (hv carries the varactor)
    cap: str  # section of cornerCAP.lib
    res: str  # section of cornerRES.lib (tap and rhigh resistors)
    dio: str  # section of cornerDIO.lib (the n-well junction stand-in of the coupling switch)
    temp: float  # degC
    rc: str  # RC variant of the Magic extraction style paired with this device corner
    vdd: float = VDD

    @property
    def rc_style(self) -> str:
        """The Magic `extract style` of this corner's RC extraction, e.g. 'ngspice(hrhc)'."""
        return f"{RC_STYLE}({self.rc})"

    @property
    def tm2_rsq(self) -> float:
        """TopMetal2 sheet resistance (ohm/sq) of this corner's RC variant: the coil model's."""
        return metal_sheets(self.rc)["metal7"]

    def spice_lib_lines(self) -> str:
        return "\n".join(
            [
                f".lib cornerMOSlv.lib {self.mos}",
                f".lib cornerMOShv.lib {self.mos}",
                f".lib cornerCAP.lib {self.cap}",
                f".lib cornerRES.lib {self.res}",
                f".lib cornerDIO.lib {self.dio}",
                f".temp {self.temp:g}",
                f".param vdd={self.vdd:g}",
                f"* RC corner {self.rc_style}: TopMetal2 sheet for models/inductor.lib",
                f".param tm2_rsq={self.tm2_rsq:g}",
            ]
        )


# The pairing of each device corner with a metal corner: slow devices (ss, hot) with the
# slow metal (hrhc: most wire R, least tank Q, most C, the band's low edge), fast devices
# (ff, cold) with the fast metal (lrlc: the band's high edge), typical with typical.
CORNERS: dict[str, Corner] = {
    c.name: c
    for c in (
        Corner("tt", "mos_tt", "cap_typ", "res_typ", "dio_tt", 27.0, ""),
        Corner("ss", "mos_ss", "cap_wcs", "res_wcs", "dio_ss", 125.0, "hrhc"),
        Corner("ff", "mos_ff", "cap_bcs", "res_bcs", "dio_ff", -40.0, "lrlc"),
    )
}


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}; expected one of {sorted(CORNERS)}") from None
