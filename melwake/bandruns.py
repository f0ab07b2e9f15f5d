"""Runs a restart-band deck at every corner and place that the band's access rows name.

    python3 -m melwake.bandruns BENCH OUT [JOBS]

The rows restart_band_access_* in signoff/melwake.toml give each corner its band_first (and
temperature, where they set one), so the deck at half the time step runs at exactly the places of
the deck that CI runs. Each run goes to OUT/ROW and its figures are printed at the end; the exit
status is non-zero if any run failed.
"""

import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/melwake.toml")
PREFIX = "restart_band_access_"


def corner_temperatures(config):
    """Each corner's own temperature, from the configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    corners = list(data.get("corner", []))
    for name in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        corners += tomllib.loads(Path(name).read_text()).get("corner", [])
    return {corner["name"]: corner["temp"] for corner in corners}


def places(config=CONFIG):
    rows = tomllib.loads(config.read_text()).get("spec", [])
    temperatures = corner_temperatures(config)
    found = []
    for row in rows:
        if not row.get("name", "").startswith(PREFIX):
            continue
        corners = row.get("corners")
        at = row.get("at", {})
        if not corners or "band_first" not in at:
            raise ValueError(f"{row['name']}: a band row needs corners and band_first")
        for corner in corners:
            if corner not in temperatures:
                raise ValueError(f"{row['name']}: no corner named {corner}")
            # signoff sim runs every temperature that any row of the bench names unless one is given
            found.append((row["name"][len(PREFIX):], corner, {"temp": [temperatures[corner]], **at}))
    if not found:
        raise ValueError(f"{config}: no rows named {PREFIX}*")
    return found


def command(bench, corner, at, out):
    line = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--out", str(out)]
    for name, values in at.items():
        line += ["--at", f"{name}=" + ",".join(str(value) for value in values)]
    return line


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python3 -m melwake.bandruns BENCH OUT [JOBS]", file=sys.stderr)
        return 2
    bench, out = argv[1], Path(argv[2])
    jobs = int(argv[3]) if len(argv) == 4 else 1
    try:
        runs = places()
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"bandruns: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    def run(place):
        tag, corner, at = place
        log = out / f"{tag}.log"
        with log.open("w") as handle:
            done = subprocess.run(command(bench, corner, at, out / tag), stdout=handle,
                                  stderr=subprocess.STDOUT)
        return tag, done.returncode, log

    status = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for tag, code, log in pool.map(run, runs):
            figures = [line for line in log.read_text().splitlines()
                       if line.startswith(f"{bench} ")]
            print(f"{tag}: exit {code}")
            for line in figures:
                print(f"  {line}")
            if code or not figures:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
