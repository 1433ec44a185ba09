"""Worst case over the mismatch samples of a signoff sim run: image, mirror, gain spread and the
test-mode prediction error of each bandwidth mode, read from each sample's post.log (CORNER_sample_N
folders). The narrow mode's figures are named narrow_*."""

import argparse
import re
from pathlib import Path

import numpy as np

from . import records


def samples(bench_folder, corner):
    """{sample number: figures} of every CORNER_sample_N folder under the bench's folder."""
    found = {}
    for place in Path(bench_folder).glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", place.name)
        if match:
            found[int(match[1])] = records.parameters(place / "post.log", [])
    if not found:
        raise records.RecordError(f"{bench_folder} holds no {corner}_sample_N run")
    return dict(sorted(found.items()))


def filter_summary(figures, mode=""):
    """Worst image and mirror (smallest) and the gain's spread over the samples, of the mode whose
    figures start with 'mode'."""
    for number, values in figures.items():
        for name in ("image_db", "image_mirror_db", "gain_db"):
            if mode + name not in values:
                raise records.RecordError(f"sample {number} has no {mode + name}")
    image = min(figures.items(), key=lambda item: item[1][mode + "image_db"])
    mirror = min(figures.items(), key=lambda item: item[1][mode + "image_mirror_db"])
    gains = np.array([values[mode + "gain_db"] for values in figures.values()])
    summary = {
        "image_worst_db": image[1][mode + "image_db"],
        "image_worst_sample": image[0],
        "mirror_worst_db": mirror[1][mode + "image_mirror_db"],
        "mirror_worst_sample": mirror[0],
        "gain_min_db": gains.min(),
        "gain_max_db": gains.max(),
        "gain_spread_db": gains.max() - gains.min(),
        "gain_sigma_db": gains.std(ddof=1) if len(gains) > 1 else 0.0,
    }
    return {"filter_samples": len(figures), **{mode + name: value for name, value in summary.items()}}


def testmode_summary(figures, mode=""):
    """The prediction error farthest from zero, with its sign, of the mode whose figures start with
    'mode'."""
    name = mode + "predict_error_db"
    for number, values in figures.items():
        if name not in values:
            raise records.RecordError(f"sample {number} has no {name}")
    worst = max(figures.items(), key=lambda item: abs(item[1][name]))
    errors = np.array([values[name] for values in figures.values()])
    summary = {
        "predict_error_worst_db": worst[1][name],
        "predict_error_worst_sample": worst[0],
        "predict_error_mean_db": errors.mean(),
        "predict_error_sigma_db": errors.std(ddof=1) if len(errors) > 1 else 0.0,
    }
    return {"testmode_samples": len(figures), **{mode + key: value for key, value in summary.items()}}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--filter", help="the filter bench's folder of a signoff sim run")
    parser.add_argument("--testmode", help="the testmode bench's folder of a signoff sim run")
    parser.add_argument("--corner", required=True)
    args = parser.parse_args()

    def run():
        if not args.filter and not args.testmode:
            raise records.RecordError("give --filter, --testmode or both")
        summary = {}
        for name, folder, summarise, shown in (("filter", args.filter, filter_summary, ("gain_db", "image_db", "image_own_db", "image_mirror_db", "bw_khz")),
                                               ("testmode", args.testmode, testmode_summary, ("predict_error_db", "test_gain_db", "centre_gain_db"))):
            if not folder:
                continue
            figures = samples(folder, args.corner)
            for number, values in figures.items():
                for mode in ("", "narrow_"):
                    print(f"# {name} {mode or 'wide_'}sample {number}: " + ", ".join(f"{key} {values[mode + key]:.4g}" for key in shown if mode + key in values))
            for mode in ("", "narrow_"):
                summary.update(summarise(figures, mode))
        records.report(summary)

    records.main(run)


if __name__ == "__main__":
    main()
