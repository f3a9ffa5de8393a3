"""gds2palace model of the core's coils: writes a Palace config (config.json) and mesh.

    python benches/em/coil_model.py <em.gds> <sim dir> --cell 2.5 --sheet 0.011 \
        --fstart 10e9 --fstop 30e9 [--fpoint 20e9] [--conductor solve_inside_skin]
    cd <sim dir> && OMP_NUM_THREADS=1 palace -np 4 config.json

em.gds is the EM window orrery/em.py cuts from the core's layout: TopMetal2 (both coils, the
vdd bar and the outp / outn blocks), the guard ring's Metal1, and two port rectangles across
the 2.1 um TopMetal2 gap between each output block and the vdd bar (layers 201, 202), where
the tank's devices meet the coils. Only port 1 is driven: the TopMetal2 is mirror symmetric
about x = 0, so S22 = S11 and S12 = S21 and one excitation gives the whole 2-port.

The stack-up is ours (benches/em/sg13g2_stack.xml, from the kit's process specification);
--sheet sets TopMetal2's sheet resistance (ohm/sq) of the RC corner, as sigma = 1/(sheet*t).
--fpoint runs one frequency; otherwise Palace's adaptive sweep covers fstart..fstop at 1 GHz.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from gds2palace import gds_reader, simulation_setup, stackup_reader

STACK = Path(__file__).resolve().parent / "sg13g2_stack.xml"
PORT_LAYERS = (201, 202)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("sim_dir")
    ap.add_argument("--cell", type=float, required=True, help="mesh size on the conductors, um")
    ap.add_argument("--sheet", type=float, required=True, help="TopMetal2 sheet resistance, ohm/sq")
    ap.add_argument("--fstart", type=float, default=10e9)
    ap.add_argument("--fstop", type=float, default=30e9)
    ap.add_argument("--fpoint", type=float, default=None, help="one frequency (Hz) instead of the sweep")
    ap.add_argument("--conductor", default="solve_inside_skin",
                    choices=("surface", "solve_inside", "solve_inside_skin"))
    a = ap.parse_args(argv)
    if not 0.001 <= a.sheet <= 0.1:
        ap.error(f"--sheet {a.sheet}: expected a TopMetal2 sheet in ohm/sq (about 0.011)")

    materials, dielectrics, metals = stackup_reader.read_substrate(str(STACK))
    tm2 = metals.getbylayername("TopMetal2")
    t_m = (tm2.zmax - tm2.zmin) * 1e-6
    materials.get_by_name(tm2.material).sigma = 1.0 / (a.sheet * t_m)

    ports = simulation_setup.all_simulation_ports()
    for k, layer in enumerate(PORT_LAYERS, 1):
        ports.add_port(simulation_setup.simulation_port(
            portnumber=k, voltage=1 if k == 1 else 0, port_Z0=50, source_layernum=layer,
            target_layername="TopMetal2", direction="y"))
    layers = metals.getlayernumbers() + list(ports.portlayers)
    polys = gds_reader.read_gds(a.gds, layers, purposelist=[0], metals_list=metals,
                                preprocess=False, merge_polygon_size=0)
    sim = Path(a.sim_dir).resolve()
    sim.mkdir(parents=True, exist_ok=True)
    f0, f1 = (a.fpoint, a.fpoint) if a.fpoint else (a.fstart, a.fstop)
    settings = dict(unit=1e-6, margin=50, fstart=f0, fstop=f1, fstep=1e9, refined_cellsize=a.cell,
                    cells_per_wavelength=10, meshsize_max=70, adaptive_mesh_iterations=0,
                    conductor_model=a.conductor, adaptive_sweep=a.fpoint is None,
                    no_gui=True, no_preview=True, simulation_ports=ports, materials_list=materials,
                    dielectrics_list=dielectrics, metals_list=metals, layernumbers=layers,
                    allpolygons=polys, sim_path=str(sim), model_basename="coil")
    cfg, _ = simulation_setup.create_palace(ports.all_active_excitations(), settings)
    c = json.loads(Path(cfg).read_text())
    # the solution error estimate only steers mesh refinement, which is off here (a fixed
    # mesh): one cheap pass instead of a converged flux projection halves the run time
    c["Solver"]["Linear"].update(EstimatorTol=1.0, EstimatorMaxIts=1)
    Path(cfg).write_text(json.dumps(c, indent=1))
    print(f"wrote {cfg}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
