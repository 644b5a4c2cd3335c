"""Whole-circuit transient of the modulator, and the model on the same corner's block parameters beside it."""

import argparse
import json
import sys
from dataclasses import asdict

import numpy as np

from monsd2 import design, model
from testbench import BenchError, bitstream, digital_power, netlist, ngspice
from testbench.deck import Corner
from testbench.model_bench import parameters

TRANSIENT_TIMEOUT = 7200  # s, guard only; signoff's own limit is the bench's minutes
PERIOD = 1 / design.CLOCK_HZ
SIGNALS = ["clk", "bs", "intrst", "idd", "d", "x2p", "x2n", "vinp", "vinn"]
DATA = "modulator.dat"
AGREEMENT_DECISIONS = 20
INPUT_TOLERANCE = 2e-3  # V, the input read at the end of phase 1 against the deck's table

# INPUTS
# The differential input of each whole-modulator deck at every decision, as
# a DC level or the overload sequence. The bench reads the input that each
# deck applies and fails where it differs from this table.
DECKS = {
    "modulator": design.QUARTER_SCALE_V,
    "modulator_fine": design.QUARTER_SCALE_V,
    "modulator_reference": design.QUARTER_SCALE_V,
    "modulator_cm085": design.QUARTER_SCALE_V,
    "modulator_cm095": design.QUARTER_SCALE_V,
    "modulator_near_full_scale": model.NEAR_FULL_SCALE * design.FULL_SCALE_V,
    "modulator_overload": model.Overload(),
}


def inputs(stimulus, count):
    if isinstance(stimulus, model.Overload):
        return stimulus.inputs(design.FULL_SCALE_V, count)
    return np.full(count, stimulus)


# TRANSIENT

def transient(waves, vdd):
    """Figures of the counted window, and the decision record from reset, of a whole-circuit transient."""
    time = waves["time"]
    x2 = waves["x2p"] - waves["x2n"]
    bits, sample_times = bitstream.capture(time, waves["clk"], waves["bs"], waves["intrst"], vdd)
    if len(bits) != design.COUNTED_BITS:
        raise BenchError(f"{len(bits)} bits in the window, expected {design.COUNTED_BITS}")
    edges = bitstream.decision_edges(time, waves["clk"], waves["intrst"], vdd)
    wrong, wrong_largest = bitstream.wrong_decisions(time, x2, bits, sample_times, PERIOD)
    return {
        "bits": bits,
        "mean": float(bits.mean()),
        "power": bitstream.mean_power(time, waves["idd"], vdd, sample_times[0] - PERIOD, sample_times[-1]),
        "disagreements": bitstream.dac_disagreements(time, waves["d"], bits, sample_times, vdd),
        "wrong": wrong,
        "wrong_largest": wrong_largest,
        "edges": edges,
        "decisions": bitstream.decisions(time, waves["bs"], edges, vdd),
        "x2": bitstream.levels_before(time, x2, edges[:-1]),
    }


def applied_input(waves, edges, vdd):
    """The differential input as Cs1 holds it at the end of each phase 1 after an edge in edges."""
    time = waves["time"]
    falls = bitstream.crossings(time, waves["clk"], vdd / 2, rising=False)
    ends = [falls[(falls > edge) & (falls < edge + PERIOD)] for edge in edges]
    if any(len(end) != 1 for end in ends):
        raise BenchError("no single end of phase 1 in a clock period")
    return bitstream.levels_before(time, waves["vinp"] - waves["vinn"], np.concatenate(ends))


def check_input(applied, expected):
    worst = int(np.argmax(np.abs(applied - expected)))
    if abs(applied[worst] - expected[worst]) > INPUT_TOLERANCE:
        raise BenchError(f"the deck applies {applied[worst]:.4f} V at decision {worst}, "
                         f"its table gives {expected[worst]:.4f} V")


# MODEL

def x2_agreement(p, applied, decisions, x2, count=AGREEMENT_DECISIONS):
    """Largest |model x2 - transistor x2| at the first count decisions after reset.

    The noise-free model replays the transistor's decisions, so that a
    decision on x2 near zero cannot split the two.
    """
    if min(len(applied), len(decisions), len(x2)) < count:
        raise BenchError(f"fewer than {count} decisions after reset")
    if decisions[0] != -1:
        raise BenchError("decision 0 is +1, but the comparator is cleared to -1 through the edge that "
                         "releases INTRST; the decisions are misaligned")
    _, _, replayed = model.simulate(p, applied[:count], noise=False, decisions=decisions[:count])
    return float(np.max(np.abs(replayed[:count] - np.asarray(x2[:count]))))


def model_mean(p, stimulus, count):
    """Mean of the counted window of the noise-free model."""
    bits, _, _ = model.simulate(p, inputs(stimulus, count), noise=False)
    return float(bits[design.SETTLE_CYCLES:design.SETTLE_CYCLES + design.COUNTED_BITS].mean())


def recovery(p, overload, x2):
    """Decisions to recover from the overload, of the transistors' x2 and of the noise-free model's."""
    try:
        return {"transistor": model.recovery_cycles(x2, overload), "model": model.overload_run(p, overload)[2]}
    except ValueError as error:
        raise BenchError(str(error)) from None


# RUN

def require_cells(corner):
    missing = set(design.CELLS) - netlist.subcircuits(corner.netlist)
    if missing:
        raise BenchError(f"signoff's netlist lacks {', '.join(sorted(missing))}")


def run(corner, deck, with_model=True):
    """The transient and, while it runs, the block benches; returns the waveforms and the model's parameters."""
    require_cells(corner)
    (corner.folder / DATA).unlink(missing_ok=True)
    process = ngspice.start(corner.folder, deck, corner.deck(deck))
    try:
        nominal = parameters(corner) if with_model else None
        ngspice.finish(process, corner.folder, deck, TRANSIENT_TIMEOUT)
    finally:
        # never leave the transient running behind a failed block bench
        if process.poll() is None:
            process.kill()
            process.wait()
    return bitstream.read_wrdata(corner.folder / DATA, SIGNALS), nominal


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", nargs="?", default="modulator", choices=sorted(DECKS),
                        help="whole-modulator deck in benches/, without .sp")
    args = parser.parse_args(argv)
    stimulus = DECKS[args.deck]
    overload = isinstance(stimulus, model.Overload)
    try:
        corner = Corner.from_environment()
        # A mismatch sample feeds the mean rows alone, and the model has no
        # mismatch to compare with, so its block benches are not run there.
        waves, nominal = run(corner, args.deck, with_model=not corner.sample)
        figures = transient(waves, corner.vdd)

        # The transient holds ctrl alone. The routed digital block's power,
        # ctrl's own share included again, is added from its activity on a
        # recorded bitstream.
        digital = digital_power.power(corner.name, corner.folder / "digital_power")
        decisions, x2 = figures["decisions"], figures["x2"]
        bitstream.write_record(corner.folder / bitstream.RECORD, decisions, x2)

        count = len(decisions)
        applied = applied_input(waves, figures["edges"][:count], corner.vdd)
        check_input(applied, inputs(stimulus, count))

        recovered = {}
        if nominal is not None:
            (corner.folder / "model_parameters.json").write_text(json.dumps({"mean": asdict(nominal)}, indent=1)
                                                                 + "\n")
            agreement = x2_agreement(nominal, applied, decisions, x2)
            reference = model_mean(nominal, stimulus, count)
            if overload:
                recovered = recovery(nominal, stimulus, x2)
    except BenchError as error:
        print(f"{args.deck}: {error}", file=sys.stderr)
        return 1

    mean = figures["mean"]
    print(f"trim_code = {corner.trim_code}")
    print(f"bits = {len(figures['bits'])}")
    print(f"mean = {mean:.4f}")
    if not overload:
        print(f"mean_error = {abs(mean - stimulus / design.FULL_SCALE_V):.4f}")
    print(f"analog_power_mw = {figures['power'] * 1e3:.4f}")
    print(f"digital_power_mw = {digital['total'] * 1e3:.4f}")
    print(f"power_mw = {(figures['power'] + digital['total']) * 1e3:.4f}")
    print(f"dac_disagreements = {figures['disagreements']}")
    print(f"wrong_decisions = {figures['wrong']}")
    print(f"wrong_x2_largest_mv = {figures['wrong_largest'] * 1e3:.3f}")
    if nominal is None:
        print("* mismatch sample: the model is compared at the nominal corners only")
    else:
        print(f"model_mean = {reference:.4f}")
        print(f"mean_agreement = {abs(reference - mean):.4f}")
        print(f"x2_agreement_mv = {agreement * 1e3:.2f}")

    # OVERLOAD
    for source, cycles in recovered.items():
        name = "recovery_cycles" if source == "transistor" else "model_recovery_cycles"
        if cycles is not None:
            print(f"{name} = {cycles}")
    unrecovered = [source for source, cycles in recovered.items() if cycles is None]
    if unrecovered:
        print(f"{args.deck}: the {' and the '.join(unrecovered)} x2 does not stay in its steady range for the "
              f"last {model.RECOVERY_HOLD} decisions", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
