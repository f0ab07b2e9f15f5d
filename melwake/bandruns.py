"""Runs a band deck at every place of its places file.

    python3 -m melwake.bandruns BENCH OUT [JOBS]

BENCH is restart_band or we_band, or either with _fine, the same band at half the time step, or
restart_search, which takes the restart band's places. Each place of benches/BAND_places.toml
gives a corner, a temperature and the band's parameter, band_first or we_first; the WE band and
the search run each place as two and four runs (we_part, search_part). The rows BAND_* of
signoff/melwake.toml, which CI runs, must name places of the file with the same values and every
part, so that the runs here and in CI are of the same band. Each run
goes to OUT/PLACE and its figures are printed at the end; the exit status is non-zero if any run
failed.
"""

import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/melwake.toml")
# each band and the parameter that places it
PARAMS = {"restart_band": "band_first", "we_band": "we_first", "restart_search": "band_first"}
# the file of places that each band takes, and the parameters that split a place into runs
PLACES = {"restart_band": "restart_band", "we_band": "we_band", "restart_search": "restart_band"}
SPLIT = {"we_band": {"we_part": [0, 1]}, "restart_search": {"search_part": [0, 1, 2, 3]}}


def band_of(bench):
    """The band that a bench runs: its name without _fine."""
    band = bench.removesuffix("_fine")
    if band not in PARAMS:
        raise ValueError(f"{bench} is no band bench; the bands are {', '.join(PARAMS)}")
    return band


def places_file(band):
    return Path("benches") / f"{PLACES[band]}_places.toml"


def corner_temperatures(config):
    """Each corner's own temperature, from the configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    corners = list(data.get("corner", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        corners += tomllib.loads(Path(name).read_text()).get("corner", [])
    return {corner["name"]: corner["temp"] for corner in corners}


def places(path, band="restart_band"):
    """(name, corner, {temp, parameter}) for each place of the file."""
    param = PARAMS[band]
    found = []
    for place in tomllib.loads(Path(path).read_text()).get("place", []):
        try:
            found.append((place["name"], place["corner"],
                          {"temp": [place["temp"]], param: [place[param]], **SPLIT.get(band, {})}))
        except KeyError as missing:
            raise ValueError(f"{path}: a place lacks {missing}") from None
    if not found:
        raise ValueError(f"{path}: no places")
    return found


def check_rows(config, path, band="restart_band"):
    """Every row of the band must run at a place of the file, with its parameter and
    temperature."""
    param = PARAMS[band]
    prefix = f"{band}_"
    temperatures = corner_temperatures(config)
    known = {(corner, at["temp"][0], at[param][0]) for _, corner, at in places(path, band)}
    rows = [row for row in tomllib.loads(Path(config).read_text()).get("spec", [])
            if row.get("name", "").startswith(prefix)]
    if not rows:
        raise ValueError(f"{config}: no rows named {prefix}*")
    for row in rows:
        at = row.get("at", {})
        if not row.get("corners") or len(at.get(param, [])) != 1:
            raise ValueError(f"{row['name']}: a band row needs corners and one {param}")
        for name, values in SPLIT.get(band, {}).items():
            if at.get(name) != values:
                raise ValueError(f"{row['name']}: a {band} row runs {name} = {values}")
        for corner in row["corners"]:
            if corner not in temperatures:
                raise ValueError(f"{row['name']}: no corner named {corner}")
            for temp in at.get("temp", [temperatures[corner]]):
                if (corner, temp, at[param][0]) not in known:
                    raise ValueError(f"{row['name']}: {corner} at {temp} C with {param} "
                                     f"{at[param][0]} is no place of {path}")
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
        band = band_of(bench)
        check_rows(CONFIG, places_file(band), band)
        runs = places(places_file(band), band)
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
