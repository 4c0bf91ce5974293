import argparse
import csv
import math
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from winc import blocks, model, ngspice, records, tester  # noqa: E402

FIGURES = ("vc_v", "c1_pf", "edge_mhz", "ripple_db", "dc_gain_db", "vos_mv")
NODES = ("n1", "n2", "n3")
CORE_NODE = {"n1": "n1", "n2": "n2", "vout": "n3"}


def arguments():
    parser = argparse.ArgumentParser(description="The tester procedure over a Monte Carlo of the model at tt.")
    parser.add_argument("--samples", type=int, default=200, help="model samples")
    parser.add_argument("--blocks", type=int, default=60, help="mismatch samples of each block bench")
    parser.add_argument("--seed", type=int, default=20261225, help="seed of the model's draws")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", default=str(ngspice.ROOT / "build/records/mc"))
    return parser.parse_args()


def node_arrays(core):
    arrays = {}
    for top, bottom, width, length in core.mims:
        if top in CORE_NODE and bottom in ("vss", "vdd"):
            arrays.setdefault(CORE_NODE[top], []).append((width, length))
    return arrays


def block_samples(folder, count, vc, arrays, jobs):
    """Mismatch samples of the OTA group and of the node arrays, one seed each, numbered from 1."""
    def one(seed):
        setup = ngspice.own_setup(folder / f"seed_{seed}", seed=seed, extracted=True)
        group = blocks.ota_group(setup, setup.folder / "ota", vc)
        return seed, group, blocks.mim_arrays(setup, setup.folder / "mim", arrays)

    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, range(1, count + 1)))


def main():
    args = arguments()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # NOMINAL PARAMETERS AT TT
    setup = ngspice.own_setup(folder / "nominal", extracted=True)
    parameters = model.characterise(setup, folder / "nominal/blocks")
    vc = parameters.ota.vc
    arrays = node_arrays(parameters.core)
    nominal_arrays = blocks.mim_arrays(setup, folder / "nominal/mim_arrays", arrays)

    # BLOCK MISMATCH
    # Gm from each input and the rest current of each OTA are drawn together, as a part shared by the five
    # OTAs of one part and a part of each OTA's own, from the covariances of the group samples.
    nominal_group = blocks.ota_group(setup, folder / "nominal/ota_group", vc)
    drawn = block_samples(folder / "blocks", args.blocks, vc, arrays, args.jobs)
    ota_rows = np.array([[[ota.gm_plus / nominal.gm_plus, ota.gm_minus / nominal.gm_minus, ota.offset - nominal.offset]
                          for ota, nominal in zip(group, nominal_group)] for _, group, _ in drawn])
    capacitor_rows = np.array([[mims[node] / nominal_arrays[node] for node in NODES] for _, _, mims in drawn])
    with open(folder / "blocks.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "ota", "gm_plus_ratio", "gm_minus_ratio", "offset_na",
                         *[f"{node}_ratio" for node in NODES]])
        for (seed, _, _), group, capacitors in zip(drawn, ota_rows, capacitor_rows):
            for index, ota in enumerate(group, 1):
                writer.writerow([seed, index, f"{ota[0]:.6f}", f"{ota[1]:.6f}", f"{ota[2] * 1e9:.4f}",
                                 *[f"{value:.6f}" for value in capacitors]])
    ota_mean, ota_shared, ota_own = model.shared_and_own(ota_rows)
    capacitor_sigma = capacitor_rows.std(axis=0, ddof=1)

    # MODEL SAMPLES
    generator = np.random.default_rng(args.seed)
    rows, failed = [], []
    for sample in range(1, args.samples + 1):
        shared = generator.multivariate_normal(ota_mean, ota_shared)
        draws = shared + generator.multivariate_normal(np.zeros(3), ota_own, size=len(model.LADDER))
        capacitors = 1 + capacitor_sigma * generator.standard_normal(len(NODES))
        variation = model.Variation(
            gm_plus={name: draw[0] for name, draw in zip(model.LADDER, draws)},
            gm_minus={name: draw[1] for name, draw in zip(model.LADDER, draws)},
            offset={name: draw[2] for name, draw in zip(model.LADDER, draws)},
            capacitor=dict(zip(NODES, capacitors)))
        ladder = model.Ladder(parameters, variation)
        try:
            tuning = ladder.tune()
            edge, ripple, gain = ladder.passband(tuning.vc)
            offset = ladder.output_offset(tuning.vc)
        except (tester.TuningError, model.ModelError, np.linalg.LinAlgError) as error:
            failed.append((sample, str(error)))
            continue
        rows.append({"sample": sample, "vc_v": tuning.vc, "c1_pf": tuning.c1 * 1e12, "edge_mhz": edge / 1e6,
                     "ripple_db": ripple, "dc_gain_db": gain, "vos_mv": offset * 1e3})

    with open(folder / "samples.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["sample", *FIGURES])
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.6g}" if name != "sample" else value) for name, value in row.items()})

    # SUMMARY
    print(f"OTA group samples {len(drawn)} of five OTAs each. Sigma shared by a part's five OTAs and sigma of each "
          f"OTA's own: Gm from inp {math.sqrt(ota_shared[0, 0]) * 100:.3f} % and {math.sqrt(ota_own[0, 0]) * 100:.3f} %, "
          f"from inn {math.sqrt(ota_shared[1, 1]) * 100:.3f} % and {math.sqrt(ota_own[1, 1]) * 100:.3f} %, "
          f"rest current {math.sqrt(ota_shared[2, 2]) * 1e9:.2f} nA and {math.sqrt(ota_own[2, 2]) * 1e9:.2f} nA "
          f"(mean {ota_mean[2] * 1e9:+.2f} nA about the nominal {nominal_group[0].offset * 1e9:.2f} nA). "
          f"Node arrays sigma {', '.join(f'{node} {value * 100:.3f} %' for node, value in zip(NODES, capacitor_sigma))}")
    print(f"model samples asked {args.samples}, tuned {len(rows)}, failed {len(failed)}")
    for sample, reason in failed:
        print(f"  sample {sample}: {reason}")
    if not rows:
        return 1
    limits = records.limits()
    passing = np.ones(len(rows), bool)
    for name in FIGURES:
        line, inside = records.summary(name, [row[name] for row in rows], args.samples, limits.get(name))
        if inside is not None:
            passing &= inside
        print(line)
    print(f"yield {np.count_nonzero(passing)} of {args.samples} (every limit above, failed tunings counted as losses)")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:
        sys.stderr.write(traceback.format_exc())
        sys.exit(1)
