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
from melwake.waves import (WaveError, crossings, first_crossing, read_table, run_dir, supply,
                           value_at)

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
CUT_ADDRESS_NS = 6.0
CUT_WRITE_NS = 15.0
FIRST_ADDRESS_NS = 39.0
MACRO_ADDRESS_NS = 46.0

# READY reads a word that differs from the clamped Q, then the address moves to the change's
# first word
READY_WORD = 15

# the wordlines that the wordline deck selects
WORDLINE_NETS = ["wl0", "wl15", "wl5", "wl10"]

# the output deck's reads (benches/model/gen_decks.py)
OUTPUT_WORDS = (3, 6)
OUTPUT_SECOND_READ_NS = 5.5

# the output deck's read window, as in benches/model/gen_decks.py
PRE_N_LEAD_NS = 0.3
PRECHARGE_RETURN_NS = 3.0

# the cut deck's edges come this long after the WLEN rise of the change whose window they cut
CUT_AFTER_WLEN_NS = 0.1

# five times the amplifier's 3-sigma offset at ss_cold, as in the sensing bench
SPLIT_TARGET_MV = 119.4

PARAMETERS = ["VDD_V", "T_A_WLEN_NS", "T_WE_WLEN_NS", "T_READY_WLEN_NS", "T_WLEN_SAE_NS",
              "T_WLEN_WL_NS", "T_WL_SPLIT_NS", "T_SAE_Q_RISE_NS", "T_SAE_Q_FALL_NS", "T_RAMP_NS",
              "T_CLK_EN_NS", "T_CLK_CLAMP_NS", "T_CLK_READY_NS", "T_CUT_A_WLEN_NS",
              "T_CUT_WE_WLEN_NS", "T_WRITE_WINDOW_NS"]

# input capacitance per column or per latch, from the loads deck, in fF
LOADS = ["c_pre_n", "c_wlen", "c_wl0", "c_sae", "c_wen", "c_strobe", "c_ready"]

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


def printed(log, names):
    """Figures that a deck prints as 'name = value'."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if len(lines) != 1:
            raise BenchError(f"the deck printed {len(lines)} lines of {name}")
        try:
            found[name] = float(lines[0])
        except ValueError:
            raise BenchError(f"the deck printed {name} = {lines[0]}") from None
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise BenchError(f"the deck printed {name} = {lines[0]}")
    return found


def load_figures(log):
    return {name: value for name, value in
            zip(LOADS, printed(log, [f"{name}_ff" for name in LOADS]).values())}


def loads_file(loads):
    names = {"c_wl0": "c_wl"}
    return "".join(f".param {names.get(name, name)}={value:.4f}f\n" for name, value in loads.items())


def edge_time(table, name, vdd, start, before=None, rising=True):
    """10-90% time of the first edge after start."""
    direction = 1 if rising else -1
    low, high = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)
    first = after(table, name, low, start, before, direction)
    return after(table, name, high, first, before, direction) - first


def address_edge(table, half, start, stop):
    edges = [time for bit in range(4) for time in crossings(table, f"a{bit}", half, start, stop)]
    if not edges:
        raise WaveError(f"no address edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return min(edges)


def control_parameters(table, vdd):
    """The control deck: pins to WLEN, WLEN to SAE through the replica, and the edges it drives."""
    half = vdd / 2
    found = {}

    ready = after(table, "ready", half, 0.0, ADDRESS_NS * 1e-9)
    found["T_READY_WLEN_NS"] = after(table, "wlen", half, ready, ADDRESS_NS * 1e-9) - ready

    start, stop = (ADDRESS_NS - 0.05) * 1e-9, WRITE_NS * 1e-9
    address = address_edge(table, half, start, stop)
    wlen = after(table, "wlen", half, address, stop)
    sae = after(table, "sae", half, wlen, stop)
    strobe = after(table, "strobe", half, sae, stop)
    pulse_end = crossings(table, "atp", half, address, wlen, direction=-1)
    if not pulse_end:
        raise WaveError("ATP does not fall between the address edge and WLEN")
    found["T_A_WLEN_NS"] = wlen - address
    found["T_WLEN_SAE_NS"] = sae - wlen
    found["ATP_WLEN_NS"] = wlen - pulse_end[-1]
    found["WLEN_RISE_NS"] = edge_time(table, "wlen", vdd, address, stop)
    found["SAE_RISE_NS"] = edge_time(table, "sae", vdd, wlen, stop)
    found["STROBE_RISE_NS"] = edge_time(table, "strobe", vdd, sae, stop)
    found["SAE_STROBE_NS"] = strobe - sae
    found["WLEN_WIDTH_NS"] = after(table, "wlen", half, wlen, stop, direction=-1) - wlen
    found["SAE_WIDTH_NS"] = after(table, "sae", half, sae, stop, direction=-1) - sae
    found["STROBE_WIDTH_NS"] = after(table, "strobe", half, strobe, stop, direction=-1) - strobe

    write = after(table, "we", half, stop)
    window = after(table, "wlen", half, write)
    close = after(table, "wlen", half, window, direction=-1)
    after(table, "wen", half, window, close)
    found["T_WE_WLEN_NS"] = window - write
    found["T_WRITE_WINDOW_NS"] = close - window
    return {name: value * 1e9 for name, value in found.items()}


def cut_delay(table, half, start, stop, write):
    """From the edge that cuts the window opened by the address change after start, to the next
    WLEN rise, which must be a read's (SAE) or a write's (WEN)."""
    change = address_edge(table, half, start, stop)
    window = after(table, "wlen", half, change, stop)
    if write:
        cut = after(table, "we", half, window, stop)
    else:
        cut = address_edge(table, half, window, stop)
    if crossings(table, "wlen", half, window, cut, direction=-1):
        raise WaveError(f"WLEN fell before the cut at {cut * 1e9:.3f} ns")
    if crossings(table, "sae", half, window, cut):
        raise WaveError(f"SAE fired before the cut at {cut * 1e9:.3f} ns")
    close = after(table, "wlen", half, cut, stop, direction=-1)
    restart = after(table, "wlen", half, close, stop)
    after(table, "wen" if write else "sae", half, restart, stop)
    return restart - cut


def cut_parameters(table, vdd):
    """The cut deck: an address change and WE each cut a read window just after it opens."""
    half = vdd / 2
    start = (CUT_ADDRESS_NS - 0.05) * 1e-9
    write = (CUT_WRITE_NS - 0.05) * 1e-9
    end = float(table["time"][-1])
    return {"T_CUT_A_WLEN_NS": cut_delay(table, half, start, write, False) * 1e9,
            "T_CUT_WE_WLEN_NS": cut_delay(table, half, write, end, True) * 1e9}


def cuts_file(values):
    """The time from the cut deck's address changes to the edges that cut their windows."""
    return f".param cut_at={(values['T_A_WLEN_NS'] + CUT_AFTER_WLEN_NS) * 1e3:.2f}p\n"


def wordline_deck(text, wlen_rise_ns):
    lines = re.findall(r"(?m)^\.param wlen_rise=\S+$", text)
    if len(lines) != 1:
        raise BenchError(f"the wordline deck holds {len(lines)} lines of '.param wlen_rise='")
    return text.replace(lines[0], f".param wlen_rise={wlen_rise_ns * 1e3:.2f}p")


def lower_half_rise(table, name, vdd, start):
    """Twice the 10-50% time of the first rise after start: the 10-90% time of a straight edge.

    A wordline that is cut before it reaches 90%, as a weak driver's can be, still gets a figure.
    """
    first = after(table, name, 0.1 * vdd, start, None, 1)
    return 2 * (after(table, name, 0.5 * vdd, first, None, 1) - first)


def wordline_parameters(log, table, vdd):
    """WLEN to the slowest wordline from the deck's print, and the slowest wordline's rise."""
    rises = [lower_half_rise(table, name, vdd, 0.0) for name in WORDLINE_NETS]
    return {"T_WLEN_WL_NS": printed(log, ["wl_delay_ns"])["wl_delay_ns"],
            "WL_RISE_NS": max(rises) * 1e9}


def edges_file(values):
    """Edges and spacings of the control and wordline decks for the column and output decks."""
    spans = {
        "wl_rise": values["WL_RISE_NS"],
        "wl_sae": values["T_WLEN_SAE_NS"] - values["T_WLEN_WL_NS"],
        "wl_width": values["WLEN_WIDTH_NS"],
        "sae_rise": values["SAE_RISE_NS"],
        "sae_width": values["SAE_WIDTH_NS"],
        "sae_strobe": values["SAE_STROBE_NS"],
        "strobe_rise": values["STROBE_RISE_NS"],
        "strobe_width": values["STROBE_WIDTH_NS"],
    }
    # every pulse of a read must end before its precharge returns, 3 ns after it starts
    wordline_half = PRE_N_LEAD_NS + 0.625 * spans["wl_rise"]
    ends = [wordline_half + spans["wl_width"] + 0.625 * spans["wl_rise"],
            wordline_half + spans["wl_sae"] + spans["sae_width"] + 0.625 * spans["sae_rise"],
            wordline_half + spans["wl_sae"] + spans["sae_strobe"] + spans["strobe_width"]
            + 0.625 * spans["strobe_rise"]]
    if spans["wl_sae"] <= 0 or max(ends) > PRECHARGE_RETURN_NS - 0.1:
        raise BenchError(f"the output deck's read does not fit its window: {spans}")
    return "".join(f".param {name}={value * 1e3:.2f}p\n" for name, value in spans.items())


def column_parameters(table, vdd):
    """Wordline at 50% to the split at its target in the stored bit's direction, both bits."""
    half = vdd / 2
    target = SPLIT_TARGET_MV * 1e-3
    times = []
    for word, stored in ((0, 1), (1, 0)):
        start, stop = (1.0 + 2.0 * word) * 1e-9, (3.0 + 2.0 * word) * 1e-9
        wordline = after(table, f"wl{word}", half, start, stop)
        sign = 1 if stored else -1
        split = {"time": table["time"], "split": sign * (table["xcol0.bl"] - table["xcol0.blb"])}
        times.append(after(split, "split", target, wordline, stop) - wordline)
    return {"T_WL_SPLIT_NS": max(times) * 1e9}


def output_parameters(table, vdd):
    """SAE to the last rising and the last falling Q in the output deck's second read."""
    half = vdd / 2
    first, second = (access_word(word) for word in OUTPUT_WORDS)
    start = OUTPUT_SECOND_READ_NS * 1e-9
    end = float(table["time"][-1])
    if word_errors(table, start, first, vdd):
        raise WaveError(f"Q does not hold word {OUTPUT_WORDS[0]} at {start * 1e9:.3f} ns")
    if word_errors(table, end, second, vdd):
        raise WaveError(f"Q does not hold word {OUTPUT_WORDS[1]} at {end * 1e9:.3f} ns")
    sae = after(table, "sae", half, start, end)
    rising = [settle_time(table, bit, sae, end, True, vdd) for bit in range(BITS)
              if (second >> bit) & 1 and not (first >> bit) & 1]
    falling = [settle_time(table, bit, sae, end, False, vdd) for bit in range(BITS)
               if (first >> bit) & 1 and not (second >> bit) & 1]
    if not rising or not falling:
        raise BenchError("the output deck's second read must raise some Q bits and drop others")
    return {"T_SAE_Q_RISE_NS": (max(rising) - sae) * 1e9,
            "T_SAE_Q_FALL_NS": (max(falling) - sae) * 1e9}


def wake_parameters(table, vdd):
    half = vdd / 2
    pd = after(table, "pd", half, 0.0, direction=-1)
    en0 = after(table, "en0", half, pd)
    clamp = after(table, "clamp", half, en0, direction=-1)
    ready = after(table, "ready", half, clamp)

    def clock_edge(output, time):
        edges = crossings(table, "wclk", half, 0.0, time, direction=1)
        if not edges:
            raise WaveError(f"no WCLK edge before {output}")
        return time - edges[-1]

    return {"T_RAMP_NS": (after(table, "vvdd", 0.95 * vdd, en0) - en0) * 1e9,
            "T_CLK_EN_NS": clock_edge("EN0", en0) * 1e9,
            "T_CLK_CLAMP_NS": clock_edge("CLAMP", clamp) * 1e9,
            "T_CLK_READY_NS": clock_edge("READY", ready) * 1e9}


def macro_figures(table, vdd, before, after_word):
    """Wake time, READY's read, the read of the change's first word and the access time."""
    half = vdd / 2
    first = FIRST_ADDRESS_NS * 1e-9
    change = MACRO_ADDRESS_NS * 1e-9
    pd = after(table, "pd", half, 0.0, first, direction=-1)
    ready = after(table, "ready", half, pd, first)
    after(table, "xdut.sae", half, ready, first)
    if word_errors(table, first - 0.1e-9, access_word(READY_WORD), vdd):
        raise WaveError(f"READY's read did not leave word {READY_WORD} on Q")
    if word_errors(table, change - 0.1e-9, access_word(before), vdd):
        raise WaveError(f"the read of word {before} did not reach Q before the change")
    end = float(table["time"][-1])
    windows = [(change - 0.05e-9, end, access_word(before), access_word(after_word))]
    times = access_times(table, windows, vdd)

    return {"transistor_wake_ns": (ready - pd) * 1e9, "transistor_access_ns": times[0] * 1e9,
            # the rail the wake starts from, which must have collapsed
            "transistor_vvdd_release_mv": abs(value_at(table, "xdut.vvdd", pd)) * 1e3,
            "pd_ns": pd * 1e9, "first_ns": address_edge(table, half, first - 0.05e-9, change) * 1e9,
            "address_ns": address_edge(table, half, change - 0.05e-9, end) * 1e9,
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
    arguments = [f"+array={memory}", f"+ready_word={READY_WORD}", f"+from={before}",
                 f"+to={after_word}", f"+pd_ns={times['pd_ns']:.4f}",
                 f"+wclk_ns={times['wclk_ns']:.4f}", f"+first_ns={times['first_ns']:.4f}",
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

        def simulate(name, deck, text=None):
            log = run_deck(name, text or (DECKS / deck).read_text(), folder, header, netlist, flat)
            cpu[name] = cpu_seconds(log)
            return log

        loads = load_figures(simulate("loads", "loads.sp"))
        (folder / "loads.inc").write_text(loads_file(loads))

        values = {"VDD_V": vdd}
        simulate("control", f"control_{before}_{after_word}.sp")
        values |= control_parameters(read_table(folder / "control.txt"), vdd)
        (folder / "cuts.inc").write_text(cuts_file(values))
        simulate("cut", f"cut_{before}_{after_word}.sp")
        values |= cut_parameters(read_table(folder / "cut.txt"), vdd)
        text = wordline_deck((DECKS / "wordline.sp").read_text(), values["WLEN_RISE_NS"])
        log = simulate("wordline", "wordline.sp", text)
        values |= wordline_parameters(log, read_table(folder / "wordline.txt"), vdd)
        (folder / "edges.inc").write_text(edges_file(values))
        simulate("column", "column.sp")
        values |= column_parameters(read_table(folder / "column.txt"), vdd)
        simulate("output", "output.sp")
        values |= output_parameters(read_table(folder / "output.txt"), vdd)
        simulate("wake", "wake.sp")
        values |= wake_parameters(read_table(folder / "wake.txt"), vdd)
        (folder / "melwake_params.svh").write_text(parameter_file(values, corner))
        program = compile_model(folder)

        simulate("macro", f"macro_{before}_{after_word}.sp")
        transistors = macro_figures(read_table(folder / "waves.txt"), vdd, before, after_word)
        model = run_model(program, folder, before, after_word, transistors)
    except (BenchError, WaveError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in report(values, loads, model, transistors).items():
        print(f"{name} = {value:.4f}")
    for name, seconds in cpu.items():
        print(f"{name} analysis {seconds:.1f} s", file=sys.stderr)
    return 0


def report(values, loads, model, transistors):
    figures = {
        "access_error_pct": error_pct(model["model_access_ns"],
                                      transistors["transistor_access_ns"]),
        "model_access_ns": model["model_access_ns"],
        "transistor_access_ns": transistors["transistor_access_ns"],
        "model_wake_ns": model["model_wake_ns"],
        "transistor_wake_ns": transistors["transistor_wake_ns"],
        "transistor_vvdd_release_mv": transistors["transistor_vvdd_release_mv"],
        # ATP's fall to WLEN in the control deck, then WLEN to the wordline in the wordline deck
        "pulse_end_wl_ns": values["ATP_WLEN_NS"] + values["T_WLEN_WL_NS"],
        "sense_margin_ns": values["T_WLEN_SAE_NS"] - values["T_WLEN_WL_NS"]
        - values["T_WL_SPLIT_NS"],
    }
    figures |= {name.lower(): values[name] for name in PARAMETERS}
    figures |= {name.lower(): values[name] for name in
                ("WLEN_RISE_NS", "WL_RISE_NS", "SAE_RISE_NS", "STROBE_RISE_NS", "SAE_STROBE_NS",
                 "WLEN_WIDTH_NS", "SAE_WIDTH_NS", "STROBE_WIDTH_NS", "ATP_WLEN_NS")}
    figures |= {f"{name}_ff": value for name, value in loads.items()}
    return figures


if __name__ == "__main__":
    sys.exit(main(sys.argv))
