"""The model bench: parameters from block runs, the real-number model in Icarus, and the macro.

Run as a command bench: python3 -m melwake.model_bench
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from melwake.access import access_times, settle_time
from melwake.readback import word_errors
from melwake.waves import WaveError, crossings, first_crossing, read_table, run_dir, supply

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
WORDS = 16
BITS = 16

# The slowest address change of the access bench at each corner, as (from, to) words, each with
# every Q bit rising: 0 to 15 in 2.6757 ns at tt, 0 to 1 in 4.0404 ns at ss_cold (signoff sim
# signoff/melwake.toml access --corner NAME on 52f5319, extracted column, 2026-12-25).
SLOWEST = {"tt": (0, 15), "ss_cold": (0, 1)}

# times of the decks in benches/model, in ns
ADDRESS_NS = 6.0
WRITE_NS = 11.0
MACRO_ADDRESS_NS = 40.0

# five times the amplifier's 3-sigma offset at ss_cold, as in the sensing bench
SPLIT_TARGET_MV = 119.4

PARAMETERS = ["VDD_V", "T_A_WLEN_NS", "T_WE_WLEN_NS", "T_READY_WLEN_NS", "T_WLEN_WL_NS",
              "T_WL_SAE_NS", "T_WL_SPLIT_NS", "T_SAE_Q_NS", "T_RAMP_NS", "T_CLK_SEQ_NS"]

KIT_VERILOG = ["sg13g2_stdcell.v", "sg13g2_udp.v"]

# log lines that void a run
SPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
    r"^Undefined parameter|Unable to open input file|IC on non-existent node|"
    r"^Too (few|many) parameters for subcircuit|^Warning: .*(upper|lower) limit")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this as the model bench of signoff")
    return value


def access_word(word):
    """Array contents of the access bench (benches/gen_benches.py)."""
    if word in (1, 2, 4, 8, 15):
        return 0xFFFF
    if word == 0:
        return 0x0000
    return sum(1 << bit for bit in range(BITS) if (word + bit) % 2)


# decks

def extracted_cells(netlist_text):
    return re.findall(r"(?m)^\* (\w+), extracted by Magic", netlist_text)


def flat_nodes(deck, flat):
    """Inner nodes of an extracted cell lose their hierarchy: xcol0.xbit3.q becomes xcol0.xbit3_q."""
    for cell in flat:
        for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", deck):
            deck = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                          lambda match: match[1] + match[2].replace(".", "_"), deck)
    return deck


def deck_text(body, header, netlist, flat):
    """A deck body behind the corner's header and the bench's cells, with the body's own copies of
    the cells taken out."""
    lines = body.split("\n")
    title = lines[0]
    kept = []
    for line in lines[1:]:
        include = re.match(r"(?i)\.include\s+(\S+)", line)
        if include:
            path = include[1].replace("$ROOT", str(ROOT))
            if Path(path).name == "column.spice":
                continue
            line = f".include {path}"
        kept.append(line)
    text = "\n".join(kept)
    text = flat_nodes(text, flat)
    return f"{title}\n.include {header}\n.include {netlist}\n{text}\n.end\n"


def spice_errors(log):
    return [line.strip() for line in log.split("\n") if SPICE_ERROR.search(line)]


def run_deck(name, body, folder, header, netlist, flat):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text(body, header, netlist, flat))
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = spice_errors(text)
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {log}")
    return text


def cpu_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    return float(found[-1]) if found else math.nan


# measures

def after(table, name, level, start, before=None, direction=1):
    return first_crossing(table, name, level, after=start, before=before, direction=direction)


def read_parameters(table, vdd, before, after_word):
    """Stage delays of the read deck, each from the edge that ends the stage before it."""
    half = vdd / 2
    found = {}

    ready = after(table, "ready", half, 0.0, ADDRESS_NS * 1e-9)
    found["T_READY_WLEN_NS"] = after(table, "wlen", half, ready, ADDRESS_NS * 1e-9) - ready

    start, stop = (ADDRESS_NS - 0.05) * 1e-9, WRITE_NS * 1e-9
    edges = [time for bit in range(4) for time in crossings(table, f"a{bit}", half, start, stop)]
    if not edges:
        raise WaveError(f"no address edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    address = min(edges)
    wlen = after(table, "wlen", half, address, stop)
    wordline = after(table, f"wl{after_word}", half, wlen, stop)
    sae = after(table, "sae", half, wordline, stop)
    pulse_end = [time for time in crossings(table, "atp", half, address, wlen, direction=-1)]
    if not pulse_end:
        raise WaveError("ATP does not fall between the address edge and WLEN")
    found["T_A_WLEN_NS"] = wlen - address
    found["PULSE_END_WL_NS"] = wordline - pulse_end[-1]
    found["T_WLEN_WL_NS"] = wordline - wlen
    found["T_WL_SAE_NS"] = sae - wordline

    target = SPLIT_TARGET_MV * 1e-3
    stored = access_word(after_word)
    split_times = []
    for bit in range(BITS):
        sign = 1 if (stored >> bit) & 1 else -1
        split = sign * (table[f"xcol{bit}.bl"] - table[f"xcol{bit}.blb"])
        column = {"time": table["time"], "split": split}
        split_times.append(after(column, "split", target, wordline, stop))
    found["T_WL_SPLIT_NS"] = max(split_times) - wordline

    moved = access_word(before) ^ stored
    if not moved:
        raise BenchError(f"words {before} and {after_word} hold the same data, so Q does not move")
    settled = [settle_time(table, bit, sae, stop, (stored >> bit) & 1 == 1, vdd)
               for bit in range(BITS) if (moved >> bit) & 1]
    found["T_SAE_Q_NS"] = max(settled) - sae
    if word_errors(table, stop, stored, vdd):
        raise WaveError(f"Q does not hold word {after_word} at {stop * 1e9:.3f} ns")

    write = after(table, "we", half, stop)
    found["T_WE_WLEN_NS"] = after(table, "wlen", half, write) - write
    return {name: value * 1e9 for name, value in found.items()}


def wake_parameters(table, vdd):
    half = vdd / 2
    en0 = after(table, "en0", half, 0.0)
    ready = after(table, "ready", half, en0)
    edges = [time for time in crossings(table, "wclk", half, 0.0, ready, direction=1)]
    if not edges:
        raise WaveError("no WCLK edge before READY")
    return {"T_RAMP_NS": (after(table, "vvdd", 0.95 * vdd, en0) - en0) * 1e9,
            "T_CLK_SEQ_NS": (ready - edges[-1]) * 1e9}


def macro_figures(table, vdd, before, after_word):
    """Wake time, READY's read and the access time of the macro deck."""
    half = vdd / 2
    change = MACRO_ADDRESS_NS * 1e-9
    pd = after(table, "pd", half, 0.0, change, direction=-1)
    ready = after(table, "ready", half, pd, change)
    after(table, "xdut.sae", half, ready, change)
    if word_errors(table, change - 0.1e-9, access_word(before), vdd):
        raise WaveError(f"READY's read did not leave word {before} on Q")
    end = float(table["time"][-1])
    windows = [(change - 0.05e-9, end, access_word(before), access_word(after_word))]
    times = access_times(table, windows, vdd)
    edges = [time for bit in range(4)
             for time in crossings(table, f"a{bit}", half, windows[0][0], end)]
    return {"transistor_wake_ns": (ready - pd) * 1e9, "transistor_access_ns": times[0] * 1e9,
            "pd_ns": pd * 1e9, "address_ns": min(edges) * 1e9,
            "wclk_ns": after(table, "wclk", half, 0.0, direction=1) * 1e9}


# model

def parameter_file(values, corner):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    lines = [f"// corner {corner}, written by the model bench (melwake/model_bench.py) from its "
             "block runs"]
    for name in PARAMETERS:
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is not a number: {values[name]}")
        lines.append(f"localparam real {name} = {values[name]:.6f};")
    return "\n".join(lines) + "\n"


def model_figures(output):
    figures = {}
    for name in ("model_access_ns", "model_wake_ns"):
        found = re.findall(rf"(?m)^{name} = (\S+)$", output)
        if len(found) != 1:
            raise BenchError(f"the model's testbench printed {len(found)} lines of {name}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise BenchError(f"the model's testbench printed {name} = {found[0]}") from None
        if not math.isfinite(figures[name]) or figures[name] <= 0:
            raise BenchError(f"the model's testbench printed {name} = {found[0]}")
    return figures


def compile_model(folder):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    sources = [ROOT / "model" / "access_tb.sv", ROOT / "model" / "melwake.sv",
               ROOT / "rtl" / "sequencer.sv"] + [kit / name for name in KIT_VERILOG]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source}: no such file")
    program = folder / "model.vvp"
    # the kit's models draw 'sorry' notes about their specify blocks, so only the status counts
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(program),
                           *map(str, sources)], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed; see {folder / 'iverilog.log'}")
    return program


def run_model(program, folder, before, after_word, times):
    memory = folder / "array.hex"
    memory.write_text("".join(f"{access_word(word):04x}\n" for word in range(WORDS)))
    arguments = [f"+array={memory}", f"+from={before}", f"+to={after_word}",
                 f"+pd_ns={times['pd_ns']:.4f}", f"+wclk_ns={times['wclk_ns']:.4f}",
                 f"+address_ns={times['address_ns']:.4f}"]
    done = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder,
                          capture_output=True, text=True)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp failed with status {done.returncode}; see {folder / 'vvp.log'}")
    return model_figures(done.stdout)


def error_pct(model, transistors):
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0:
        raise BenchError(f"no error from a model of {model} and transistors of {transistors}")
    return 100 * abs(model - transistors) / transistors


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m melwake.model_bench", file=sys.stderr)
        return 2
    try:
        folder = run_dir()
        vdd = supply()
        corner = environment("SIGNOFF_CORNER")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        if corner not in SLOWEST:
            raise BenchError(f"no slowest address change of the access bench is recorded for "
                             f"{corner}")
        before, after_word = SLOWEST[corner]
        flat = extracted_cells(Path(netlist).read_text())
        cpu = {}

        def simulate(name, deck, waves):
            log = run_deck(name, (DECKS / deck).read_text(), folder, header, netlist, flat)
            cpu[name] = cpu_seconds(log)
            return read_table(folder / waves)

        values = {"VDD_V": vdd}
        table = simulate("read", f"read_{before}_{after_word}.sp", "read.txt")
        values |= read_parameters(table, vdd, before, after_word)
        values |= wake_parameters(simulate("wake", "wake.sp", "wake.txt"), vdd)
        (folder / "melwake_params.svh").write_text(parameter_file(values, corner))
        program = compile_model(folder)

        table = simulate("macro", f"macro_{before}_{after_word}.sp", "waves.txt")
        transistors = macro_figures(table, vdd, before, after_word)
        model = run_model(program, folder, before, after_word, transistors)
    except (BenchError, WaveError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "access_error_pct": error_pct(model["model_access_ns"],
                                      transistors["transistor_access_ns"]),
        "model_access_ns": model["model_access_ns"],
        "transistor_access_ns": transistors["transistor_access_ns"],
        "model_wake_ns": model["model_wake_ns"],
        "transistor_wake_ns": transistors["transistor_wake_ns"],
    }
    figures |= {name.lower(): values[name] for name in PARAMETERS if name != "VDD_V"}
    figures["pulse_end_wl_ns"] = values["PULSE_END_WL_NS"]
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, seconds in cpu.items():
        print(f"{name} analysis {seconds:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
