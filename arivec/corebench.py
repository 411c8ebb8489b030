###############################################################################
# corebench.py  Core bench: 64 states at 10 GHz
###############################################################################

import math
import os
import sys

from arivec import acbench, measure, trimproc

BLOCKS = ["ppf", "bias", "combiner", "level_shifter", "base_driver"]


def with_blocks(folder):
    """The extracted core and the schematics of the blocks around it, as one netlist file that
    acbench's deck includes in place of $SIGNOFF_NETLIST."""
    core = acbench._env_path("SIGNOFF_NETLIST")
    path = folder / "core_and_blocks.spice"
    path.write_text(f".include {core}\n" + "".join(
        f".include {acbench.ROOT / 'circuits' / (b + '.spice')}\n" for b in BLOCKS))
    os.environ["SIGNOFF_NETLIST"] = str(path)


def cmd_core():
    folder = acbench._folder()
    folder.mkdir(parents=True, exist_ok=True)
    with_blocks(folder)
    states = [(code, trimproc.WORD0) for code in range(measure.N_STATES)]
    _, vd, _, _ = acbench.run_states(states, folder, "core", band=False)
    s21 = math.sqrt(2.0) * vd[:, 0]                   # V_source = 1 (AC 1, open circuit)
    e = measure.phase_errors(s21)
    print(f"rms_phase_deg = {e.rms_phase_deg:.4f}")
    print(f"rms_amp_db = {e.rms_amp_db:.4f}")
    print(f"s21_mean_db = {e.mean_s21_db:.4f}")
    return 0


def main(argv):
    if argv:
        print("usage: python3 -m arivec.corebench", file=sys.stderr)
        return 2
    try:
        return cmd_core()
    except (acbench.BenchError, measure.MeasurementError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
