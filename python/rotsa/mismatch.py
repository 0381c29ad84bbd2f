# ============================================================================
# mismatch.py  Summer tail margin of every mismatch sample
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

from .ngspice import SpiceError, parse_figures

FIGURES = ["tail_margin_sum_v", "vg_cm_err_mv"]


class MismatchError(ValueError):
    pass


def sample_folders(folder, corner):
    """Run folders of one corner's samples, by sample number."""
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = {}
    for path in Path(folder).iterdir():
        match = pattern.match(path.name)
        if match and path.is_dir():
            found[int(match.group(1))] = path
    return dict(sorted(found.items()))


def read_samples(folder, corner, count):
    """Figures of each sample; every one of count samples must have printed them."""
    folders = sample_folders(folder, corner)
    if len(folders) != count:
        raise MismatchError(f"{folder}: {len(folders)} samples at {corner}, {count} expected")
    samples = {}
    for number, path in folders.items():
        log = path / "run.log"
        if not log.is_file():
            raise MismatchError(f"{log}: no such log")
        try:
            samples[number] = parse_figures(log.read_text(), FIGURES)
        except SpiceError as error:
            raise MismatchError(f"{log}: {error}")
    return samples


def worst(samples):
    """Sample number and figures of the smallest tail margin."""
    if not samples:
        raise MismatchError("no samples")
    number = min(samples, key=lambda key: samples[key]["tail_margin_sum_v"])
    return number, samples[number]


def table(samples):
    lines = [f"{'sample':>6}  {'tail margin (V)':>15}  {'vg cm - vcm (mV)':>16}"]
    for number, figures in samples.items():
        lines.append(f"{number:>6}  {figures['tail_margin_sum_v']:>15.4f}  {figures['vg_cm_err_mv']:>16.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rotsa.mismatch",
                                     description="Summer tail margin of each mismatch sample of the dc bench")
    parser.add_argument("folder", help="the dc bench's run folder, spec/dc of a signoff sim")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--min", type=float, required=True, help="least tail margin, V")
    arguments = parser.parse_args(argv)

    try:
        samples = read_samples(arguments.folder, arguments.corner, arguments.samples)
        number, figures = worst(samples)
    except (MismatchError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    print("\n".join(table(samples)))
    margin = figures["tail_margin_sum_v"]
    verdict = "met" if margin >= arguments.min else "missed"
    print(f"mismatch: least tail margin {margin:.4f} V in sample {number} at {arguments.corner}, "
          f"at least {arguments.min:g} V: {verdict}")
    return 0 if verdict == "met" else 1


if __name__ == "__main__":
    sys.exit(main())
