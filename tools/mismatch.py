import argparse
import concurrent.futures
import pathlib
import statistics

from benches import bench

CODE = 2


def sample(job):
    folder, seed = job
    corner = bench.Corner.local(folder, seed=seed)
    f_osc, f_ext = bench.free_running(corner, "free", code=CODE)
    return seed, 100 * (f_osc - f_ext / 2) / f_osc


def main():
    parser = argparse.ArgumentParser(description="Sigma of free-running x over fixed-seed mismatch samples at tt.")
    parser.add_argument("--work", default="build/mismatch", help="run folders, one a sample")
    parser.add_argument("--samples", type=int, default=50)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args()
    work = pathlib.Path(args.work).resolve()

    jobs = [(work / f"seed{seed}", seed) for seed in range(1, args.samples + 1)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(sample, jobs))

    for seed, x in results:
        print(f"seed {seed}: x {x:+.3f} %")
    values = [x for _, x in results]
    sigma = statistics.stdev(values)
    print(f"{len(values)} samples: mean x {statistics.mean(values):+.3f} %, sigma {sigma:.3f} % "
          f"({'within' if sigma <= 1 else 'OVER'} the 1 % budget), range {min(values):+.2f} to {max(values):+.2f} %")


if __name__ == "__main__":
    main()
