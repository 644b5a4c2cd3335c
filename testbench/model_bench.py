from dataclasses import asdict, replace
import json
import math
import sys

from monsd2 import decimator, design, model, sndr
from testbench import BenchError, netlist, ngspice
from testbench.deck import Corner

BENCH_TIMEOUT = 3600  # s, each block bench, guard only; signoff's own limit is the bench's minutes
TONE_DBFS = -6.0
TONE_HZ = 1e3
TONE_SAMPLES = 262144  # 0.4 dB rms scatter of the noise estimate, against 0.8 dB at 65536
SEED = 1
WORD_COUNT = 1024  # words of the coherent tone, 0.26 M decisions
WORD_TONE_HZ = 1e3  # moved to the nearest bin coprime with WORD_COUNT

# CAPACITORS
# The noise bench measures Cs1, Ci1 and Cp in the first integrator. The
# second integrator's capacitors are the MIM capacitors of one side between
# two of its nets.
CAPACITOR_ROLES = {
    "cs2_f": ("cir/integrator2.sp", {"tp", "bp"}),
    "cd2_f": ("cir/integrator2.sp", {"tp", "dp"}),
    "ci2_f": ("cir/integrator2.sp", {"sp", "outp"}),
}
UNIT_AREA = 11 * 11  # um2, the unit capacitor of benches/phase2_env.sp
OUTPUT_WIRING = 50e-15  # F, wiring estimate at each OTA output

# MISMATCH
# From the 30-sample runs of make mismatch-comparator and make mismatch-caps
# (doc/corners.md). The comparator was run at tt and slow_cold, so fast_hot
# takes the larger tt sigma. The capacitor sigmas are of one side, and the
# differential ratio is the mean of two independent sides. The OTA offset
# (extracted OTA and bias) had the same sigma at tt and slow_cold.
COMPARATOR_OFFSET_SIGMA = {"tt": 4.67e-3, "slow_cold": 4.64e-3}  # V
COMPARATOR_OFFSET_FALLBACK = 4.67e-3  # V
OTA_OFFSET_SIGMA = 0.97e-3  # V
RATIO_SIGMA_ONE_SIDE = {"g1": 1.462e-4, "g2": 2.981e-4, "g2g3": 3.883e-4}
MISMATCH_SIGMAS = 3


# CAPACITORS

def capacitances(unit):
    """The second integrator's capacitors from their drawn areas and the density of the noise bench's unit."""
    density = unit / UNIT_AREA
    return {role: netlist.mim_area(path, nets) * density for role, (path, nets) in CAPACITOR_ROLES.items()}


# BLOCK BENCHES

def block(corner, name, figures):
    output = ngspice.run(corner.folder / name, name, corner.deck(name), BENCH_TIMEOUT)
    return ngspice.figures(output, figures, source=name)


def parameters(corner):
    """Model parameters of this corner, from the block benches."""
    gain = block(corner, "ota_gain", ["gain_min_db", "swing_v"])
    ac = block(corner, "ota_ac", ["ugf_mhz", "pm_deg", "load_ff"])
    slew = block(corner, "ota_slew", ["slew_ua"])
    noise = block(corner, "noise",
                  ["ota_uvrms", "white_nv_rthz", "noise_bw_mhz", "flicker_corner_khz", "cg_ff",
                   "cs1_pf", "ci1_pf", "cp_ff", "unit_ff", "temp_c"])
    clock = block(corner, "clkgen", ["nonoverlap_ns"])

    # the second integrator's Cp is taken equal to the first's, as both have the same OTA and switches
    cp = noise["cp_ff"] * 1e-15
    return model.Parameters(
        cs1_f=noise["cs1_pf"] * 1e-12,
        ci1_f=noise["ci1_pf"] * 1e-12,
        **capacitances(noise["unit_ff"] * 1e-15),
        cp1_f=cp,
        cp2_f=cp,
        output_wiring_f=OUTPUT_WIRING,
        bench_load_f=ac["load_ff"] * 1e-15,
        ota_gain=10 ** (gain["gain_min_db"] / 20),
        ota_ugf_hz=ac["ugf_mhz"] * 1e6,
        ota_phase_margin_deg=ac["pm_deg"],
        ota_slew_current_a=slew["slew_ua"] * 1e-6,
        swing_v=gain["swing_v"],
        integrating_time_s=0.5 / design.CLOCK_HZ - clock["nonoverlap_ns"] * 1e-9,
        temperature_c=noise["temp_c"],
        ota_band_noise_v=noise["ota_uvrms"] * 1e-6,
        ota_white_v_rthz=noise["white_nv_rthz"] * 1e-9,
        noise_bandwidth_hz=noise["noise_bw_mhz"] * 1e6,
        flicker_corner_hz=noise["flicker_corner_khz"] * 1e3,
        cg_f=noise["cg_ff"] * 1e-15,
    )


def with_mismatch(p, corner):
    """The parameters with both offsets and the capacitor ratios at 3 sigma of the mismatch runs."""
    offset = COMPARATOR_OFFSET_SIGMA.get(corner, COMPARATOR_OFFSET_FALLBACK)
    ratio = {name: MISMATCH_SIGMAS * sigma / math.sqrt(2) for name, sigma in RATIO_SIGMA_ONE_SIDE.items()}
    return replace(p, comparator_offset_v=MISMATCH_SIGMAS * offset, ota_offset_v=MISMATCH_SIGMAS * OTA_OFFSET_SIGMA,
                   g1_error=ratio["g1"], g2_error=ratio["g2"], g2g3_error=ratio["g2g3"])


# WORDS
# The tone sits on a whole bin of the word record and the words are measured
# without a window. The decimator is reset with the record, after the model's
# own settling, and its first words are dropped until dvalid.

def word_tone(p, seed=SEED):
    """Decoded valid words of a coherent tone at TONE_DBFS, and the tone's bin."""
    rate = p.clock_hz / decimator.RATIO
    tone_bin = decimator.coherent_bin(WORD_COUNT, WORD_TONE_HZ, rate)
    bits, _, _ = model.tone(p, TONE_DBFS, tone_bin * rate / WORD_COUNT,
                            (WORD_COUNT + decimator.FIRST_VALID) * decimator.RATIO, seed=seed)
    words = decimator.valid_words(bits)
    if len(words) != WORD_COUNT:
        raise decimator.DecimatorError(f"{len(words)} valid words, expected {WORD_COUNT}")
    return decimator.decode(words), tone_bin


def word_sndr(p, seed=SEED):
    values, tone_bin = word_tone(p, seed)
    return decimator.word_sndr(values, tone_bin, p.clock_hz / decimator.RATIO)


def print_parameters(p):
    g1, g2, g2g3 = model.coefficients(p)
    (cs1, ci1, cp1), (cs2, ci2, cp2) = model.capacitors(p)
    loop1 = model.closed_loop(p, cs1, ci1, cp1)
    loop2 = model.closed_loop(p, cs2, ci2, cp2)
    unchopped = replace(p, chop_period=0)
    shown = {
        "cs1_ff": p.cs1_f * 1e15,
        "ci1_ff": p.ci1_f * 1e15,
        "cs2_ff": p.cs2_f * 1e15,
        "cd2_ff": p.cd2_f * 1e15,
        "ci2_ff": p.ci2_f * 1e15,
        "cp1_ff": p.cp1_f * 1e15,
        "cp2_ff": p.cp2_f * 1e15,
        "g1": g1,
        "g2": g2,
        "g2g3": g2g3,
        "ota_gain_db": 20 * math.log10(p.ota_gain),
        "ota_ugf_mhz": p.ota_ugf_hz * 1e-6,
        "ota_pm_deg": p.ota_phase_margin_deg,
        "ota_slew_ua": p.ota_slew_current_a * 1e6,
        "swing_v": p.swing_v,
        "bench_load_ff": p.bench_load_f * 1e15,
        "integrating_ns": p.integrating_time_s * 1e9,
        "crossover1_mhz": loop1.crossover / (2 * math.pi) * 1e-6,
        "crossover2_mhz": loop2.crossover / (2 * math.pi) * 1e-6,
        "slew1_v_per_us": loop1.slew_rate * 1e-6,
        "slew2_v_per_us": loop2.slew_rate * 1e-6,
        "temperature_c": p.temperature_c,
        "ktc_uvrms": model.ktc_noise_rms(cs1, p.temperature_c) / math.sqrt(p.oversampling_ratio) * 1e6,
        "ota_band_noise_uvrms": p.ota_band_noise_v * 1e6,
        "ota_white_nv_rthz": p.ota_white_v_rthz * 1e9,
        "noise_bandwidth_mhz": p.noise_bandwidth_hz * 1e-6,
        "noise_gain": model.noise_gain(p),
        "ota_referred_uvrms": model.ota_noise_rms(p) * 1e6,
        "input_noise_uvrms": model.input_noise_rms(p) / math.sqrt(p.oversampling_ratio) * 1e6,
        "flicker_corner_khz": p.flicker_corner_hz * 1e-3,
        "cg_ff": p.cg_f * 1e15,
        "ota_offset_mv": p.ota_offset_v * 1e3,
        "chop_period": p.chop_period,
        "flip_weight": model.flip_weight(p),
        "white_referred_uvrms": model.white_in_band(p) * 1e6,
        "flicker_unchopped_uvrms": model.flicker_in_band(unchopped) * 1e6,
        "flicker_chopped_uvrms": model.flicker_in_band(p) * 1e6,
        "flip_uvrms": model.flip_in_band(p) * 1e6,
        "chopped_noise_uvrms": model.total_in_band(p) * 1e6,
        "comparator_offset_mv": p.comparator_offset_v * 1e3,
    }
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        corner = Corner.from_environment()
        nominal = parameters(corner)
        matched = with_mismatch(nominal, corner.name)

        # SNDR, with noise and mismatch
        print_parameters(matched)
        (corner.folder / "model_parameters.json").write_text(
            json.dumps({"sndr": asdict(matched), "mean": asdict(nominal)}, indent=1) + "\n")
        bits, _, _ = model.tone(matched, TONE_DBFS, TONE_HZ, TONE_SAMPLES, seed=SEED)
        (corner.folder / "model_tone.txt").write_text("".join(f"{bit:+d}\n" for bit in bits))
        spectrum = sndr.measure(bits, matched.clock_hz, matched.band_hz)

        # CHOP low, the same noise record without the flip term
        straight, _, _ = model.tone(replace(matched, chop_period=0), TONE_DBFS, TONE_HZ, TONE_SAMPLES, seed=SEED)
        unchopped = sndr.measure(straight, matched.clock_hz, matched.band_hz)

        # WORDS, the same parameters and noise seed
        words = word_sndr(matched)
    except (BenchError, sndr.SndrError, decimator.DecimatorError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {corner.trim_code}")
    print(f"sndr_db = {spectrum.sndr_db:.2f}")
    print(f"sndr_unchopped_db = {unchopped.sndr_db:.2f}")
    print(f"tone_hz = {spectrum.tone_hz:.1f}")
    print(f"word_sndr_db = {words.sndr_db:.2f}")
    print(f"word_tone_hz = {words.tone_hz:.2f}")
    print(f"word_count = {words.words}")
    # without noise or mismatch, as the modulator bench compares it
    print(f"model_mean = {model.dc_mean(nominal, design.QUARTER_SCALE_V):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
