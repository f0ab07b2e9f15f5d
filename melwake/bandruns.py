"""Runs a restart-band deck at every place of benches/restart_band_places.toml.

    python3 -m melwake.bandruns BENCH OUT [JOBS]

Each place gives a corner, a temperature and band_first. The rows restart_band_* of
signoff/melwake.toml, which CI runs, must name places of the file with the same values, so that
the runs here and in CI are of the same band. Each run goes to OUT/PLACE and its figures are
printed at the end; the exit status is non-zero if any run failed.
"""

import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/melwake.toml")
PLACES = Path("benches/restart_band_places.toml")
PREFIX = "restart_band_"


def corner_temperatures(config):
    """Each corner's own temperature, from the configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    corners = list(data.get("corner", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        corners += tomllib.loads(Path(name).read_text()).get("corner", [])
    return {corner["name"]: corner["temp"] for corner in corners}


def places(path=PLACES):
    """(name, corner, {temp, band_first}) for each place of the file."""
    found = []
    for place in tomllib.loads(Path(path).read_text()).get("place", []):
        try:
            found.append((place["name"], place["corner"],
                          {"temp": [place["temp"]], "band_first": [place["band_first"]]}))
        except KeyError as missing:
            raise ValueError(f"{path}: a place lacks {missing}") from None
    if not found:
        raise ValueError(f"{path}: no places")
    return found


def check_rows(config=CONFIG, path=PLACES):
    """Every band row must run at a place of the file, with its band_first and temperature."""
    temperatures = corner_temperatures(config)
    known = {(corner, at["temp"][0], at["band_first"][0]) for _, corner, at in places(path)}
    rows = [row for row in tomllib.loads(Path(config).read_text()).get("spec", [])
            if row.get("name", "").startswith(PREFIX)]
    if not rows:
        raise ValueError(f"{config}: no rows named {PREFIX}*")
    for row in rows:
        at = row.get("at", {})
        if not row.get("corners") or len(at.get("band_first", [])) != 1:
            raise ValueError(f"{row['name']}: a band row needs corners and one band_first")
        for corner in row["corners"]:
            if corner not in temperatures:
                raise ValueError(f"{row['name']}: no corner named {corner}")
            for temp in at.get("temp", [temperatures[corner]]):
                if (corner, temp, at["band_first"][0]) not in known:
                    raise ValueError(f"{row['name']}: {corner} at {temp} C with band_first "
                                     f"{at['band_first'][0]} is no place of {path}")
    return rows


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
        check_rows()
        runs = places()
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"bandruns: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    def run(place):
        name, corner, at = place
        log = out / f"{name}.log"
        with log.open("w") as handle:
            done = subprocess.run(command(bench, corner, at, out / name), stdout=handle,
                                  stderr=subprocess.STDOUT)
        return name, done.returncode, log

    status = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, code, log in pool.map(run, runs):
            figures = [line for line in log.read_text().splitlines()
                       if line.startswith(f"{bench} ")]
            print(f"{name}: exit {code}")
            for line in figures:
                print(f"  {line}")
            if code or not figures:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
