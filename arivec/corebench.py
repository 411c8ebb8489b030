"""The drawn VGA core's own bench: RMS phase error of the 64 states at 10 GHz (bench "core" of
signoff/vga_core.toml, row core_rms_phase).

The core is the extracted layout that signoff puts in $SIGNOFF_NETLIST, the bench's only cell;
the blocks around it are their schematics, included here from circuits/ (a row of kind analog
is measured only when every cell of its bench is drawn). The deck is the one of arivec.acbench: the 50 ohm source and the bench balun into
the PPF, which feeds the core in quadrature through its own output impedance; the base lines
held by the base drivers from the bias block's rails; the combiner and the 100 ohm next stage
as load. Each state has its own operating point and one AC point at 10 GHz, at the trim word's
0 dB code. The figures are those of arivec.measure (specification, section 5).

    python3 -m arivec.corebench          run by signoff as a command bench
A failed simulation or a missing or garbled output ends the command with a non-zero exit.
"""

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
