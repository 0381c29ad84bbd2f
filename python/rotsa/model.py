# ============================================================================
# model.py  Real-number model runs: peak SNDR, loop-delay cost, DC means
# ============================================================================

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bitstream, cputime, ngspice

ROOT         = Path(__file__).resolve().parents[2]
SOURCES      = [ROOT / "model" / "rotsa_model.sv", ROOT / "model" / "rotsa_record.sv"]
PERIOD_S     = bitstream.PERIOD_S
TONE_HZ      = 500e3
SETTLE       = 1024              # clocks dropped before the FFT
FIRST_DBFS   = -15
LEVELS       = 16                # -15 dBFS to 0 dBFS in 1 dB steps
ELD_DELAYS   = (1.0, 1.3)        # loop delay of the eld bench, clocks

# DC records of the agree bench, as benches/dc.sp: released at clock 16,
# +0.5 FS, then -0.5 FS from the end of the first window, 64 clocks of
# settling and 512 measured for each sign
DC_LEVEL     = 0.5
DC_RELEASE   = 16
DC_SETTLE    = 64
DC_CLOCKS    = 512


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Parameters from the block figures
# ----------------------------------------------------------------------------

BLOCK_KEYS = (
    "rc_factor", "rin_ohm", "c1_f", "rg1_ohm", "r2_ohm", "c2_f",
    "int1_gain_db", "int1_gbw_hz", "int1_swing_v",
    "int2_gain_db", "int2_gbw_hz", "int2_swing_v",
    "sum_swing_v", "sum_a0", "sum_a1", "sum_a2", "sum_rf_ohm", "sum_rfck0_s", "sum_fn_hz", "sum_zeta",
    "dac_current_a", "dac_delay_s",
    "gm_curve_v", "gm_curve_a", "hold_memory", "hold_feedthrough", "hold_delay_s",
    "comp_offset_v", "core_delay_s", "noise_in_vrms",
)


def _number(blocks, key):
    if key not in blocks:
        raise ModelError(f"block figure {key} is missing")
    value = blocks[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"block figure {key} is not a finite number: {value!r}")
    return float(value)


def gm_fit(volts, amperes):
    """Fifth-order fit of the fast loop's current.

    Returns (g1, g2, g3, g4, g5, offset) with i = g1 v + ... + g5 v^5 + offset.
    The even terms carry the asymmetry of the drawn core's curve.
    """
    volts = np.asarray(volts, dtype=float)
    amperes = np.asarray(amperes, dtype=float)
    if volts.ndim != 1 or volts.shape != amperes.shape:
        raise ModelError("gm curve: voltage and current lists differ in length")
    if volts.size < 8 or not np.all(np.isfinite(volts)) or not np.all(np.isfinite(amperes)):
        raise ModelError("gm curve: fewer than 8 finite points")
    if volts.min() >= 0.0 or volts.max() <= 0.0:
        raise ModelError("gm curve does not span both signs of v")
    basis = np.stack([volts, volts ** 2, volts ** 3, volts ** 4, volts ** 5, np.ones_like(volts)], axis=1)
    solution, *_ = np.linalg.lstsq(basis, amperes, rcond=None)
    return tuple(float(value) for value in solution)


def parameters(blocks, scale=1.0, loop_delay_s=None):
    """Model parameters from the block figures.

    scale multiplies every RC time constant the model takes (C1, C2, Rf Ck0
    and the summer's step response, whose natural frequency it divides);
    loop_delay_s replaces the measured loop delay.
    """
    missing = [key for key in BLOCK_KEYS if key not in blocks]
    if missing:
        raise ModelError(f"block figures missing: {', '.join(missing)}")
    if not scale > 0.0:
        raise ModelError(f"time-constant scale must be positive: {scale}")
    g1, g2, g3, g4, g5, offset = gm_fit(blocks["gm_curve_v"], blocks["gm_curve_a"])
    delay = (_number(blocks, "core_delay_s") + _number(blocks, "dac_delay_s")
             if loop_delay_s is None else float(loop_delay_s))
    if not PERIOD_S <= delay < 1.5 * PERIOD_S:
        raise ModelError(f"loop delay {delay / PERIOD_S:.3f} clocks lies outside 1.0 to 1.5")
    return {
        "RIN":         _number(blocks, "rin_ohm"),
        "C1":          _number(blocks, "c1_f") * scale,
        "RG1":         _number(blocks, "rg1_ohm"),
        "GAIN1":       10 ** (_number(blocks, "int1_gain_db") / 20),
        "GBW1":        _number(blocks, "int1_gbw_hz"),
        "SWING1":      _number(blocks, "int1_swing_v"),
        "R2":          _number(blocks, "r2_ohm"),
        "C2":          _number(blocks, "c2_f") * scale,
        "GAIN2":       10 ** (_number(blocks, "int2_gain_db") / 20),
        "GBW2":        _number(blocks, "int2_gbw_hz"),
        "SWING2":      _number(blocks, "int2_swing_v"),
        "SUM_A0":      _number(blocks, "sum_a0"),
        "SUM_A1":      _number(blocks, "sum_a1"),
        "SUM_A2":      _number(blocks, "sum_a2"),
        "SUM_RFCK0":   _number(blocks, "sum_rfck0_s") * scale,
        "SUM_RF":      _number(blocks, "sum_rf_ohm"),
        "SUM_FN":      _number(blocks, "sum_fn_hz") / scale,
        "SUM_ZETA":    _number(blocks, "sum_zeta"),
        "SUM_SWING":   _number(blocks, "sum_swing_v"),
        "GM_G1":       g1,
        "GM_G2":       g2,
        "GM_G3":       g3,
        "GM_G4":       g4,
        "GM_G5":       g5,
        "GM_OFFSET":   offset,
        "HOLD_MEMORY": _number(blocks, "hold_memory"),
        "HOLD_FEEDTHROUGH": _number(blocks, "hold_feedthrough"),
        "HOLD_DELAY":  _number(blocks, "hold_delay_s"),
        "COMP_OFFSET": _number(blocks, "comp_offset_v"),
        "IDAC":        _number(blocks, "dac_current_a"),
        "LOOP_DELAY":  delay,
        "NOISE_VRMS":  _number(blocks, "noise_in_vrms"),
    }


def k0_dac_volts(model):
    """Step of v through Ck0 alone for a full DAC swing (2 Idac)."""
    return 2.0 * model["IDAC"] * model["SUM_RFCK0"] / model["C1"]


def fast_loop_gain(model):
    """Rf times the gm's small-signal slope, which is -kf of the coefficient study."""
    return model["SUM_RF"] * model["GM_G1"]


def parameter_text(model):
    names = list(model)
    width = max(len(name) for name in names)
    lines = [f"  .{name:<{width}} ({model[name]:.9g})," for name in names]
    lines.append(f"  .{'SEED':<{width}} (1)")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------


def build(run_dir, model):
    """Verilator build of the record bench with these parameters."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "model_params.svh").write_text(parameter_text(model))
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not installed")
    objects = run_dir / "model_obj"
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-O2", "--top-module", "rotsa_record", f"-I{run_dir}", "--Mdir", str(objects),
               "-j", "1", "-o", "rotsa_record", *map(str, SOURCES)]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    (run_dir / "model_build.log").write_text(result.stdout + result.stderr)
    binary = objects / "rotsa_record"
    if result.returncode != 0 or not binary.exists():
        raise ModelError(f"model build failed, see {run_dir / 'model_build.log'}")
    return binary


def run(binary, out, arguments):
    result = subprocess.run([str(binary), f"+out={out}", *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"model run failed: {result.stderr.strip()[-400:]}")
    return read_records(out)


def read_records(path):
    """Lines of bits, then the amplitude and the peaks of x1, x2 and v."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"no model record {path}")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 5 or not fields[0] or set(fields[0]) - {"0", "1"}:
            raise ModelError(f"{path}:{number}: garbled record")
        try:
            amplitude, peak1, peak2, peakv = (float(field) for field in fields[1:])
        except ValueError:
            raise ModelError(f"{path}:{number}: garbled record") from None
        bits = np.frombuffer(fields[0].encode(), dtype=np.uint8) - ord("0")
        records.append({"amplitude": amplitude, "bits": 2.0 * bits - 1.0,
                        "x1": peak1, "x2": peak2, "v": peakv})
    if not records:
        raise ModelError(f"{path}: no records")
    return records


def sine_records(binary, out, extra=()):
    arguments = [f"+clocks={bitstream.POINTS}", f"+settle={SETTLE}", f"+tone_hz={TONE_HZ}",
                 f"+first_dbfs={FIRST_DBFS}", "+step_db=1", f"+levels={LEVELS}", *extra]
    records = run(binary, out, arguments)
    if len(records) != LEVELS or any(record["bits"].size != bitstream.POINTS for record in records):
        raise ModelError(f"{out}: expected {LEVELS} records of {bitstream.POINTS} bits")
    return records


def peak_sndr(records):
    """(peak SNDR, its amplitude in dBFS, [(dBFS, SNDR)]) over the records."""
    table = []
    for record in records:
        amplitude = record["amplitude"]
        if not amplitude > 0.0:
            raise ModelError(f"record amplitude {amplitude} is not positive")
        table.append((20 * math.log10(amplitude), bitstream.sndr_db(record["bits"], tone_hz=TONE_HZ)))
    dbfs, peak = max(table, key=lambda entry: entry[1])
    return peak, dbfs, table


def dc_means(bits, settle=DC_SETTLE, clocks=DC_CLOCKS):
    """Means of the +0.5 FS and -0.5 FS windows of a DC record from the release."""
    bits = np.asarray(bits, dtype=float)
    first = settle
    second = first + clocks + settle
    if bits.size < second + clocks:
        raise ModelError(f"DC record of {bits.size} clocks is shorter than {second + clocks}")
    return float(bits[first:first + clocks].mean()), float(bits[second:second + clocks].mean())


def dc_record(binary, out):
    switch = DC_SETTLE + DC_CLOCKS
    arguments = [f"+clocks={switch + DC_SETTLE + DC_CLOCKS}", "+settle=0",
                 f"+dc={DC_LEVEL}", f"+dc_after={-DC_LEVEL}", f"+dc_switch={switch}",
                 f"+reset_clocks={DC_RELEASE}"]
    records = run(binary, out, arguments)
    return dc_means(records[0]["bits"])


# ----------------------------------------------------------------------------
# Transistor DC record of the agree bench
# ----------------------------------------------------------------------------

DC_DECK = ROOT / "benches" / "dc.sp"


def transistor_dc(run_dir, corner):
    """Bitstream means of benches/dc.sp on the corner's transistors, from the
    bits that it writes, as the dc bench's post script reads them.

    The deck is inlined with the cells that signoff supplies left out, as
    signoff's own dc bench has it, and run and checked as the block decks."""
    from . import tracking
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cells = ngspice.defined_cells(corner.netlist.read_text())
    try:
        deck = ngspice.corner_deck(DC_DECK, run_dir / "dc_transistors.sp", corner.header, corner.netlist, cells)
        ngspice.run(deck, cells, "agree")
        values = tracking.measure_dc(run_dir, waveform="bs.txt", log=deck.with_suffix(".log").name)
    except (ngspice.SpiceError, tracking.TrackingError) as error:
        raise ModelError(f"transistor DC run: {error}") from None
    return values["mean_pos"], values["mean_neg"]


def agreement_pct(model_means, transistor_means):
    """Worse |model - transistor| bitstream mean of the two signs, in % FS."""
    if len(model_means) != 2 or len(transistor_means) != 2:
        raise ModelError("agreement needs the means of both signs")
    return max(100.0 * abs(model - transistor) / bitstream.FULL_SCALE
               for model, transistor in zip(model_means, transistor_means))


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------


def read_blocks(path):
    """Block figures from a blocks.json, as the blocks bench or a model bench writes it."""
    blocks = json.loads(Path(path).read_text())
    return blocks.get("figures", blocks)


def _blocks(arguments, run_dir):
    if arguments.blocks:
        return read_blocks(arguments.blocks)
    from . import blocks
    try:
        figures = blocks.characterize(run_dir / "blocks", None)
    except ngspice.SpiceError as error:
        raise ModelError(f"block figures: {error}") from None
    (run_dir / "blocks.json").write_text(json.dumps({"figures": figures}, indent=2) + "\n")
    print("block figures")
    for line in blocks.printed(figures):
        name, _, value = line.partition(" = ")
        print(f"  {name:<24} {value}")
    return figures


def _override(model, settings, factors=None):
    """NAME=VALUE settings, then NAME=FACTOR products, over the parameters, for design studies."""
    for setting in settings or ():
        name, separator, text = setting.partition("=")
        if not separator or name not in model:
            raise ModelError(f"unknown parameter setting {setting!r}")
        model[name] = float(text)
    for setting in factors or ():
        name, separator, text = setting.partition("=")
        if not separator or name not in model:
            raise ModelError(f"unknown parameter factor {setting!r}")
        model[name] *= float(text)
    return model


def _print_parameters(model):
    print("model parameters")
    for name, value in model.items():
        print(f"  {name:<12} {value:.6g}")


def sndr_bench(arguments):
    run_dir = Path(arguments.out)
    blocks = _blocks(arguments, run_dir)
    spread = arguments.rc_spread
    if spread is None:
        text = os.environ.get("SIGNOFF_RC_SPREAD")
        if text is None:
            raise ModelError("no rc_spread: give --rc-spread or run under the sndr row")
        spread = float(text)
    rc_factor = _number(blocks, "rc_factor")
    model = _override(parameters(blocks, scale=spread / rc_factor), arguments.set, arguments.times)
    _print_parameters(model)
    records = sine_records(build(run_dir, model), run_dir / "sine.txt")
    peak, dbfs, table = peak_sndr(records)
    for level, value in table:
        print(f"  {level:6.1f} dBFS  {value:6.2f} dB")
    print(f"rc_spread = {spread:.3f}")
    print(f"rc_factor = {rc_factor:.4f}")
    print(f"loop_delay_clk = {model['LOOP_DELAY'] / PERIOD_S:.4f}")
    print(f"kf = {-fast_loop_gain(model):.4f}")
    print(f"k0_dac_v = {k0_dac_volts(model):.5f}")
    print(f"peak_dbfs = {dbfs:.1f}")
    print(f"sndr_peak_db = {peak:.2f}")


def eld_bench(arguments):
    run_dir = Path(arguments.out)
    blocks = _blocks(arguments, run_dir)
    # one build; each run sets its own loop delay
    model = _override(parameters(blocks, scale=1.0), arguments.set, arguments.times)
    binary = build(run_dir, model)
    peaks = []
    for delay in ELD_DELAYS:
        delay_s = parameters(blocks, loop_delay_s=delay * PERIOD_S)["LOOP_DELAY"]
        records = sine_records(binary, run_dir / f"sine_{delay:.1f}.txt", [f"+loop_delay_s={delay_s:.9g}"])
        peak, dbfs, _ = peak_sndr(records)
        print(f"  loop delay {delay:.1f} T: {peak:.2f} dB at {dbfs:.0f} dBFS")
        peaks.append(peak)
    _print_parameters(model)
    print("LOOP_DELAY above is the measured one; the two runs replace it with 1.0 T and 1.3 T")
    print("the integrator time constants are the corner's own (rc_spread 1 at this corner)")
    print(f"rc_factor = {_number(blocks, 'rc_factor'):.4f}")
    print(f"sndr_1p0_db = {peaks[0]:.2f}")
    print(f"sndr_1p3_db = {peaks[1]:.2f}")
    print(f"cost_db = {peaks[0] - peaks[1]:.2f}")


def agree_bench(arguments):
    from . import blocks
    run_dir = Path(arguments.out)
    try:
        corner = blocks.corner_from_environment()
    except ngspice.SpiceError as error:
        raise ModelError(str(error)) from None
    figures = _blocks(arguments, run_dir)
    model = _override(parameters(figures), arguments.set, arguments.times)
    _print_parameters(model)
    model_means = dc_record(build(run_dir, model), run_dir / "dc.txt")
    transistor_means = transistor_dc(run_dir / "transistors", corner)
    print(f"model_mean_pos = {model_means[0]:.5f}")
    print(f"model_mean_neg = {model_means[1]:.5f}")
    print(f"transistor_mean_pos = {transistor_means[0]:.5f}")
    print(f"transistor_mean_neg = {transistor_means[1]:.5f}")
    print(f"mean_diff_pct_fs = {agreement_pct(model_means, transistor_means):.3f}")


def spectrum_bench(arguments):
    """The transistor main bench's record on the model: -6 dBFS, 64 clocks of settling."""
    run_dir = Path(arguments.out)
    blocks = _blocks(arguments, run_dir)
    model = _override(parameters(blocks), arguments.set, arguments.times)
    _print_parameters(model)
    records = run(build(run_dir, model), run_dir / "spectrum.txt",
                  [f"+clocks={arguments.points}", "+settle=64", f"+tone_hz={TONE_HZ}",
                   "+first_dbfs=-6", "+step_db=1", "+levels=1"])
    bits = records[0]["bits"]
    sndr = bitstream.sndr_db(bits, tone_hz=TONE_HZ)
    if arguments.png:
        from . import spectrum
        spectrum.plot(bits, sndr, arguments.png)
    print(f"points = {bits.size}")
    print(f"sndr_db = {sndr:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsa.model")
    parser.add_argument("bench", choices=["sndr", "eld", "agree", "spectrum"])
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--blocks", help="block figures (blocks.json) instead of simulating the blocks")
    parser.add_argument("--rc-spread", type=float, default=None)
    parser.add_argument("--set", action="append", metavar="NAME=VALUE",
                        help="override one model parameter after scaling (design studies)")
    parser.add_argument("--times", action="append", metavar="NAME=FACTOR",
                        help="multiply one model parameter after scaling (design studies)")
    parser.add_argument("--points", type=int, default=4096, help="record length of the spectrum bench")
    parser.add_argument("--png", help="spectrum plot of the spectrum bench")
    arguments = parser.parse_args(argv)
    try:
        benches = {"sndr": sndr_bench, "eld": eld_bench, "agree": agree_bench, "spectrum": spectrum_bench}
        benches[arguments.bench](arguments)
    except (ModelError, bitstream.MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    cputime.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
