#!/usr/bin/env python3
"""Types out the macro benches (benches/NAME.sp) and the files their post scripts read."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from melwake.stimulus import (BITS, EDGE_NS, WORDS, Bench, Pin, checkerboard,  # noqa: E402
                              function_pattern, ns)

HERE = Path(__file__).resolve().parent

PD_FALL_NS = 3.0
READY_NS = 33.3
SLOT_NS = 6.0
SAMPLE_NS = 5.6
WE_HOLD_NS = 4.0


def wake(bench):
    bench.power_down.set(PD_FALL_NS, 0)


def load(bench, contents):
    for word in range(WORDS):
        for bit in range(BITS):
            bench.array[(word, bit)] = contents(word, bit)


def function():
    bench = Bench("function", "melwake function: full pattern written over its inverse, read back",
                  246)
    load(bench, lambda word, bit: 1 - ((function_pattern(word) >> bit) & 1))
    bench.address[0].level = 1
    bench.address[2].level = 1
    wake(bench)
    bench.check("ready_read_errors", READY_NS + 5.5, function_pattern(5) ^ 0xFFFF)

    time = 40.0
    for word in range(WORDS):
        if word == 3:
            # WE rises while the address's own read cycle is resetting itself
            bench.write(time, word, function_pattern(word), we_delay=2.0, we_high=2.5)
        elif word == 7:
            bench.write(time, word, function_pattern(word), we_high=None)
            time += SLOT_NS
            # WE still high, A3 1.4 ns behind the other bits: word 0 is selected on the way
            bench.set_address(time, 8, skew={3: 1.4})
            bench.write_enable.set(time + 4.0, 0)
            time += SLOT_NS
            bench.set_data(time, function_pattern(8))
            bench.write_enable.set(time + 0.3, 1)
            bench.write_enable.set(time + 3.5, 0)
        elif word == 8:
            continue
        elif word == 12:
            # the next address arrives at the published hold limit after WE
            bench.write(time, word, function_pattern(word))
            time += 0.3 + WE_HOLD_NS
            continue
        else:
            bench.write(time, word, function_pattern(word))
        time += SLOT_NS

    for word in range(WORDS):
        bench.read(time, word, function_pattern(word), "bit_errors", SAMPLE_NS)
        extra = {0: "skew_word0_errors", 3: "restart_write_errors", 12: "hold_limit_errors"}
        if word in extra:
            bench.check(extra[word], time + SAMPLE_NS, function_pattern(word))
        time += SLOT_NS
    bench.stop_ns = round(time + 0.5, 1)
    return bench


def wake_bench():
    bench = Bench("wake", "melwake wake: two wakes, power-down entries and the accesses around READY",
                  156)
    # 50 ps: with the window gate that waits for pre_ready (b7e2a7f), a 100 ps limit stopped at
    # tt with "timestep too small" on a sequencer node as the macro powered down (doc/failures.rst)
    bench.max_step_ps = 50
    # word 5 holds all ones, so the first read must raise every output from its clamped low
    load(bench, lambda word, bit: 1 if word == 5 else (checkerboard(word) >> bit) & 1)
    bench.address[0].level = 1
    bench.address[2].level = 1
    wake(bench)
    bench.check("first_read_errors", READY_NS + 5.5, 0xFFFF)

    # a write of word 10 that starts 1.3 ns before READY falls
    pd_rise = 50.0
    ready_fall = 57.3
    written = checkerboard(10) ^ 0xFFFF
    bench.set_address(ready_fall - 1.6, 10)
    bench.set_data(ready_fall - 1.6, written)
    bench.write_enable.set(ready_fall - 1.3, 1)
    bench.power_down.set(pd_rise, 1)

    # WE stays high through the power-down, the address moves to word 14, whose pattern is the
    # opposite of the last word read, and D sits at the inverse of word 14
    bench.set_address(70.0, 14)
    bench.set_data(70.0, checkerboard(14) ^ 0xFFFF)
    bench.write_enable.set(95.0, 0)
    bench.power_down.set(80.0, 0)

    # WE rises before READY and is held: the READY cycle must still read
    bench.write_enable.set(102.0, 1)
    ready = 109.3
    bench.write_enable.set(ready + 0.7, 0)

    # a write of word 12 started 1.5 ns after READY, inside READY's own read
    word12 = checkerboard(12) ^ 0xFFFF
    bench.set_data(ready + 1.2, word12)
    bench.set_address(ready + 1.5, 12)
    bench.write_enable.set(ready + 1.5, 1)
    bench.write_enable.set(ready + 4.5, 0)

    bench.read(118.0, 10, written, "ready_fall_write_errors", SAMPLE_NS)
    bench.read(124.0, 12, word12, "ready_overlap_errors", SAMPLE_NS)
    bench.read(130.0, 14, checkerboard(14), "we_high_wake_errors", SAMPLE_NS)
    bench.check("ready_overlap_errors", 130.0 + SAMPLE_NS, checkerboard(14))

    # power-down entry from the awake macro
    bench.power_down.set(137.0, 1)
    bench.stop_ns = 160.0
    bench.saves += ["xdut.vvdd", "xdut.clamp", "xdut.en0", "xdut.en1", "xdut.en2", "xdut.en3", "PD",
                    "WCLK", "A0", "A1", "A2", "A3"]
    bench.current_saves += ["i(vddh)"]
    bench.measures += [
        "meas tran t_ready trig v(PD) val=$&half fall=1 targ v(READY) val=$&half rise=1",
        "meas tran t_ready_edge when v(READY)=$&half rise=1",
        "meas tran vvdd_ready find v(xdut.vvdd) at=t_ready_edge",
        "meas tran inrush max i(vddh) from=3n to=40n",
        "meas tran inrush_low min i(vddh) from=3n to=40n",
        "let ready_ns = t_ready * 1e9",
        "let vvdd_at_ready_v = vvdd_ready",
        "let inrush_peak_ma = -inrush_low * 1e3",
        "echo \"ready_ns = $&ready_ns\"",
        "echo \"vvdd_at_ready_v = $&vvdd_at_ready_v\"",
        "echo \"inrush_peak_ma = $&inrush_peak_ma\"",
        "meas tran entry_en0 find v(xdut.en0) at=159n",
        "meas tran entry_en3 find v(xdut.en3) at=159n",
        "meas tran entry_clamp find v(xdut.clamp) at=159n",
        "meas tran entry_vvdd find v(xdut.vvdd) at=159n",
        "meas tran entry_ready find v(READY) at=159n",
        "echo \"entry_en0_v = $&entry_en0\"",
        "echo \"entry_en3_v = $&entry_en3\"",
        "echo \"entry_clamp_v = $&entry_clamp\"",
        "echo \"entry_vvdd_v = $&entry_vvdd\"",
        # 22 ns after PD rises every EN must be low, CLAMP high, READY and every Q low
        "let low_bound = 0.1 * vdd_level",
        "let entry_errors = (entry_en0 gt low_bound) + (entry_en3 gt low_bound)"
        " + (entry_clamp lt 0.9 * vdd_level) + (entry_ready gt low_bound)",
    ]
    for bit in range(BITS):
        bench.measures += [f"meas tran entry_q{bit} find v(Q{bit}) at=159n",
                           f"let entry_errors = entry_errors + (entry_q{bit} gt low_bound)"]
    bench.measures += ["echo \"entry_errors = $&entry_errors\""]

    # READY's read raises every Q from its clamped low, once each; the last at 90% ends it
    bench.measures += ["let q_settled = 0.9 * vdd_level", "let ready_access = 0"]
    for bit in range(BITS):
        bench.measures += [
            f"meas tran ready_q{bit} trig v(READY) val=$&half rise=1 targ v(Q{bit}) val=$&q_settled"
            " rise=1",
            f"let ready_access = (ready_access + ready_q{bit} + abs(ready_access - ready_q{bit})) / 2",
        ]
    bench.measures += ["let ready_access_ns = ready_access * 1e9",
                       "echo \"ready_access_ns = $&ready_access_ns\""]
    return bench


# Each address bit alone and all four together, each once with every output rising and once
# with every output falling, so that the slowest address change meets the slower output edge.
ACCESS_SEQUENCE = [1, 0, 2, 0, 4, 0, 8, 0, 15, 0]
ACCESS_ONES = {1, 2, 4, 8, 15}


def access_word(word):
    return 0xFFFF if word in ACCESS_ONES else 0x0000 if word == 0 else checkerboard(word)


def access():
    bench = Bench("access", "melwake access: every address bit alone and all four, every output "
                  "rising and falling", 100)
    load(bench, lambda word, bit: (access_word(word) >> bit) & 1)
    wake(bench)
    time = 40.0
    before = access_word(0)
    windows = []
    for word in ACCESS_SEQUENCE:
        bench.read(time, word, access_word(word), "read_errors", SAMPLE_NS)
        windows.append((time - 0.05, time + SAMPLE_NS, before, access_word(word)))
        before = access_word(word)
        time += SLOT_NS
    bench.windows = windows
    bench.saves += [f"A{bit}" for bit in range(4)]
    bench.stop_ns = time
    return bench


# five times the amplifier's 3-sigma offset, 23.9 mV at ss_cold (sa_offset, 50 samples, on the
# cells of b9775e0)
SPLIT_TARGET_MV = 119.4


def sensing():
    bench = access()
    bench.name = "sensing"
    bench.title = "melwake sensing: bitline split at sense enable in READY's read and in reads"
    bench.saves += ["xdut.sae"] + [f"xdut.xcol{bit}.{line}" for bit in range(BITS)
                                   for line in ("bl", "blb")]
    bench.saves += [f"xdut.wl{word}" for word in sorted(set(ACCESS_SEQUENCE))]
    # READY's own read of word 0 comes first; no SAE fires before it while CLAMP is high
    bench.sense_windows = [(25.0, 39.9, access_word(0), 0)] + [
        (start, end, after, word) for (start, end, _, after), word
        in zip(bench.windows, ACCESS_SEQUENCE)]
    return bench


def retention():
    bench = Bench("retention", "melwake retention: checkerboard or its inverse through 500 ns of "
                  "power-down", 690)
    bench.params["inverse"] = 0
    # 500 ns of power-down with nothing moving but WCLK: a 50 ps step limit there makes 10000
    # steps that the error control does not ask for
    bench.max_step_ps = 500
    for word in range(WORDS):
        for bit in range(BITS):
            bench.array[(word, bit)] = "inverse" if (word + bit) % 2 == 0 else "(1-inverse)"
    wake(bench)
    bench.power_down.set(40.0, 1)
    # the address moves in power-down to word 1, whose pattern is the opposite of word 0's,
    # which the output latches held before the sleep
    bench.set_address(300.0, 1)
    bench.power_down.set(560.0, 0)
    ready = 589.3
    bench.check("bit_errors", ready + 5.5, checkerboard(1), flip=1)
    # every later read flips every bit too; the fast corner reads in 4.5 ns slots, which saves
    # CPU in the longest bench
    time = 595.0
    for word in [0, 3, 2, 5, 4, 7, 6, 9, 8, 11, 10, 13, 12, 15, 14]:
        bench.read(time, word, checkerboard(word), "bit_errors", 4.1)
        bench.checks[-1].flip = 1
        time += 4.5
    bench.stop_ns = time
    bench.saves += ["xdut.vvdd", "xdut.clamp"]
    bench.measures += [
        "meas tran vvdd_sleep find v(xdut.vvdd) at=550n",
        "echo \"vvdd_asleep_v = $&vvdd_sleep\"",
    ]
    return bench


def sleep():
    bench = Bench("sleep", "melwake sleep: supply current in power-down with WCLK running, from a "
                  "settled rail", 60)
    load(bench, lambda word, bit: (checkerboard(word) >> bit) & 1)
    # The rail takes far longer to settle after an entry than a transient can afford, so the
    # operating point settles VVDD and the bitlines with the array and the always-on side held
    # by their initial conditions. The entry from the awake macro is the wake bench's.
    bench.collapsed = False
    bench.max_step_ps = 500
    bench.params["inputs"] = 0
    bench.idle_inputs = "inputs"
    bench.saves += ["xdut.vvdd"]
    bench.current_saves += ["i(vdda)", "i(vddh)", "i(vddl)"]
    bench.measures += [
        "meas tran array avg i(vdda) from=20n to=60n",
        "meas tran header avg i(vddh) from=20n to=60n",
        "meas tran logic avg i(vddl) from=20n to=60n",
        "meas tran rail_start find v(xdut.vvdd) at=20n",
        "meas tran rail_end find v(xdut.vvdd) at=60n",
        "let array_ua = -array * 1e6",
        "let header_ua = -header * 1e6",
        "let logic_ua = -logic * 1e6",
        "let i_sleep_ua = array_ua + header_ua + logic_ua",
        "let vvdd_sleep_mv = rail_end * 1e3",
        "let vvdd_slope_mv_per_us = abs(rail_end - rail_start) / 40e-9 * 1e-3",
        "echo \"i_sleep_ua = $&i_sleep_ua\"",
        "echo \"array_ua = $&array_ua\"",
        "echo \"header_ua = $&header_ua\"",
        "echo \"logic_ua = $&logic_ua\"",
        "echo \"vvdd_sleep_mv = $&vvdd_sleep_mv\"",
        "echo \"vvdd_slope_mv_per_us = $&vvdd_slope_mv_per_us\"",
    ]
    return bench


def energy():
    bench = Bench("energy", "melwake energy: reads every 8 ns with all four address bits toggling",
                  80)
    # at tt a 100 ps limit gave 4.3550 pJ against 4.3546 pJ at 50 ps, with 18% less CPU (doc/cpu.rst)
    bench.max_step_ps = 100
    load(bench, lambda word, bit: (checkerboard(word) >> bit) & 1)
    wake(bench)
    time = 40.0
    for word in [15, 0, 15, 0]:
        bench.read(time, word, checkerboard(word), "read_errors", 7.6)
        time += 8.0
    bench.current_saves += ["i(vdda)", "i(vddh)", "i(vddl)"]
    bench.measures += [
        "let supply = -(i(vdda) + i(vddh) + i(vddl))",
        "meas tran charge integ supply from=40n to=72n",
        "meas tran standing avg supply from=72n to=80n",
        "let e_read_pj = charge * vdd_level / 4 * 1e12",
        "let i_standby_ua = standing * 1e6",
        "echo \"e_read_pj = $&e_read_pj\"",
        "echo \"i_standby_ua = $&i_standby_ua\"",
    ]
    return bench


# Cycles cut short. A write with WE late in its cycle: WE rises 0.3 to 2.9 ns after its address,
# every 0.2 ns, the whole range that the datasheet allows, so that it meets the address's read
# window before, as and after it opens, and the next address and new D arrive exactly at the
# hold, so the write must take its own address and data. The read at the hold is timed. A restart: a second
# address change 0.9 to 3.5 ns after the first, timed from the second. Every word holds 0000 or
# FFFF, and each case moves Q to the other value from a first address whose word equals Q, so
# every bit must move after the last change whatever the cut read did. Timed reads get 7.5 ns
# before the next change, so that a read slower than 6 ns is still measured.
CUT_WE_DELAYS_NS = [round(0.3 + 0.2 * step, 1) for step in range(14)]
CUT_RESTART_NS = [round(0.9 + 0.2 * step, 1) for step in range(14)]
CUT_SLOT_NS = 7.5
CUT_SAMPLE_NS = 7.3
# the written words and the words that follow them at the hold; a word written earlier and read
# at a later write's hold is read back there, and the others by a restart
CUT_WRITES = [(9, 5), (7, 14), (0, 9), (5, 7), (1, 0), (2, 5), (4, 1), (6, 2), (15, 4), (3, 6),
              (12, 15), (13, 3), (11, 12), (10, 13)]
CUT_ONES = {2, 3, 5, 6, 7, 8, 10, 13}


CUT_ORDER = [5, 10, 3, 12, 9, 6, 15, 0, 11, 4, 13, 2, 7, 8, 1, 14]


def take(wanted, turn):
    """The next word of CUT_ORDER from turn on that is wanted, and the turn after it."""
    for step in range(WORDS):
        word = CUT_ORDER[(turn + step) % WORDS]
        if wanted(word):
            return word, (turn + step + 1) % WORDS
    raise ValueError("no word fits")


def cut_cycle():
    bench = Bench("cut_cycle", "melwake cut cycles: late writes with the next address at the hold, "
                  "and restarts", 0)
    contents = {word: 0xFFFF if word in CUT_ONES else 0x0000 for word in range(WORDS)}
    load(bench, lambda word, bit: (contents[word] >> bit) & 1)
    wake(bench)
    q = contents[0]
    windows = []
    time = 40.0
    readback = []

    for we_delay, (word, following) in zip(CUT_WE_DELAYS_NS, CUT_WRITES):
        if contents[word] != q or contents[following] == q:
            raise ValueError(f"late write to {word}: its word must equal Q, the next one differ")
        written = q ^ 0xFFFF
        bench.write(time, word, written, we_delay=we_delay)
        contents[word] = written
        if following in readback:
            readback.remove(following)
        readback.append(word)
        hold = time + we_delay + WE_HOLD_NS
        bench.set_data(hold, q)
        bench.read(hold, following, contents[following], "write_errors", CUT_SAMPLE_NS)
        windows.append((hold - 0.05, hold + CUT_SAMPLE_NS, q, contents[following]))
        q = contents[following]
        time = hold + CUT_SLOT_NS

    # each written word not yet read back comes first, then words taken in turn from CUT_ORDER
    address = CUT_WRITES[-1][1]
    turn = 0
    for delay in CUT_RESTART_NS:
        pending = [word for word in readback if contents[word] != q]
        if pending:
            last = pending[0]
            readback.remove(last)
            label = "write_errors"
        else:
            last, turn = take(lambda word: contents[word] != q and word != address, turn)
            label = "read_errors"
        first, turn = take(lambda word: contents[word] == q and word != address, turn)
        bench.set_address(time, first)
        second = time + delay
        bench.read(second, last, contents[last], label, CUT_SAMPLE_NS)
        windows.append((second - 0.05, second + CUT_SAMPLE_NS, q, contents[last]))
        q = contents[last]
        address = last
        time = second + CUT_SLOT_NS
    if readback:
        raise ValueError(f"words {readback} were written but never read back")

    bench.windows = windows
    bench.saves += [f"A{bit}" for bit in range(4)] + ["WE", "xdut.wlen", "xdut.wen"]
    bench.stop_ns = round(time - CUT_SLOT_NS + CUT_SAMPLE_NS + 0.2, 1)
    return bench


# Restarts that meet the first window as it opens. Word 7 is read and settles for 6 ns; A1 and
# A2 fall (word 7 to word 1), and band_first plus k ps later A0 falls and A1, A2 and A3 rise
# (word 1 to word 14), for k = 0 to 40. Words 7 and 1 hold FFFF and word 14 0000, so a read that
# only finishes the cut read of word 1 leaves Q at word 7, and the read of word 14 must move every
# bit. The address returns to word 7 at the same place in every slot, at least 6.5 ns after the
# latest restart that BAND_LATEST_NS allows, so that a read slower than 6 ns is still measured;
# the post checks that hold in every slot.
# The band is centred where the restart's ATP rises midway between the first window's wlen_a and
# WLEN rises, where the window is held as it opens. The deck finds that place itself before the
# band: the first change alone, then the restart's edges alone, each timed 50% to 50% from its
# pins, and prints how far the band's centre, band_first + 20 ps, lies from it. band_first is set
# by the rows for each corner.
BAND_CASES = 41
BAND_CENTRE_NS = 0.020
BAND_STEP_NS = 0.001
BAND_SETTLE_NS = 6.0
BAND_LATEST_NS = 1.7
BAND_HOLD_NS = 6.5
BAND_PARAM = "band_first"
BAND_WORDS = {7: 0xFFFF, 1: 0xFFFF, 14: 0x0000}


class ShiftedPin(Pin):
    """A pin whose events may sit a parameter's value later: (ns, shifted, level)."""

    param = BAND_PARAM

    def set(self, time_ns, level, shifted=False):
        self.events.append((time_ns, shifted, float(level)))

    def pwl(self):
        def at(time_ns, shifted):
            return f"{{({time_ns:.4f}+{self.param})*1e-9}}" if shifted else f"{ns(time_ns)}n"
        points = [("0n", self.level)]
        level = self.level
        for time_ns, shifted, new in self.events:
            if new == level:
                continue
            points.append((at(time_ns, shifted), level))
            points.append((at(time_ns + EDGE_NS, shifted), new))
            level = new
        return "pwl(" + " ".join(f"{t} {{{v:g}*vdd}}" for t, v in points) + ")"


def restart_band(name="restart_band", max_step_ps=50):
    bench = Bench(name, "melwake restart band: restarts 1 ps apart where the restart's pulse meets "
                  "the first window as it opens", 0)
    bench.max_step_ps = max_step_ps
    bench.params[BAND_PARAM] = 1.2
    load(bench, lambda word, bit: (BAND_WORDS.get(word, 0) >> bit) & 1)
    wake(bench)
    bench.address = [ShiftedPin(f"A{bit}") for bit in range(4)]
    pins = bench.address

    def move(time_ns, word, shifted=False):
        for bit, pin in enumerate(pins):
            level = (word >> bit) & 1
            if level != current_level(pin):
                pin.set(time_ns, level, shifted)

    # READY's read of word 0, 0000, then word 7, so that its read moves every bit; then the
    # place: the first change alone, and the restart's edges alone
    move(40.0, 7)
    bench.check("bit_errors", 40.0 + SAMPLE_NS, BAND_WORDS[7])
    move(46.0, 1)
    move(52.0, 14)
    bench.check("bit_errors", 52.0 + SAMPLE_NS, BAND_WORDS[14])
    move(58.0, 7)
    bench.check("bit_errors", 58.0 + SAMPLE_NS, BAND_WORDS[7])
    time = 58.0 + BAND_SETTLE_NS
    windows = []
    for case in range(BAND_CASES):
        offset = round(case * BAND_STEP_NS, 4)
        move(time, 1)
        move(time + offset, 14, shifted=True)
        back = time + BAND_LATEST_NS + BAND_HOLD_NS
        bench.check("bit_errors", back - 0.1, BAND_WORDS[14])
        windows.append((time + 0.2, back, BAND_WORDS[1], BAND_WORDS[14]))
        move(back, 7)
        time = back + BAND_SETTLE_NS
        bench.check("bit_errors", time - 0.1, BAND_WORDS[7])
    bench.windows = windows
    bench.saves += [f"A{bit}" for bit in range(4)] + ["xdut.atp", "xdut.xtim.wlen_a", "xdut.wlen"]
    bench.extra += [f".csparam band_first_ns={BAND_PARAM}"]
    bench.measures += [
        f"meas tran place_first when v(a1)=$&half fall=1 td=45.9n",
        f"meas tran place_gate when v(xdut.xtim.wlen_a)=$&half rise=1 td=46n",
        f"meas tran place_wlen when v(xdut.wlen)=$&half rise=1 td=46n",
        f"meas tran place_second when v(a0)=$&half fall=1 td=51.9n",
        f"meas tran place_atp when v(xdut.atp)=$&half rise=1 td=52n",
        "let band_meet_ns = ((place_gate + place_wlen) / 2 - place_first"
        " - (place_atp - place_second)) * 1e9",
        f"let band_centre_ps = (band_first_ns + {BAND_CENTRE_NS} - band_meet_ns) * 1e3",
        "echo \"band_meet_ns = $&band_meet_ns\"",
        "echo \"band_centre_ps = $&band_centre_ps\"",
    ]
    bench.stop_ns = round(time - 0.05, 2)
    return bench


def current_level(pin):
    return pin.events[-1][-1] if pin.events else pin.level


# Writes whose WE pulse meets the read window as it opens. Word 7 (FFFF) is read and settles for
# 6.6 ns; A1 and A2 fall (word 7 to word 1) with new D, 3C3C and C3C3 in turn, and WE rises
# we_first plus k ps later, for k = 0 to 41, and stays high 3.2 ns. The 42 writes run as two
# runs of 21 side by side, we_part 0 with k = 0 to 20 and we_part 1 with k = 21 to 41. Exactly
# 4.0 ns after WE's rise, the published hold, the address moves to another word and D is
# inverted, so that a write served late puts word 1's old data into that word. The words at the
# hold hold 0000 and differ from case to case; word 1 is read back after them, and word 7 again
# after it. So a lost write, a write into the word at the hold and a read that never reached Q
# each show as bit errors.
# Every read is timed from its address edge and gets at least 6.5 ns before the next change, the
# read at the hold for any we_first up to WE_LATEST_NS less 41 ps; the post checks that hold.
# The band is centred where WE's pulse rises as the window's hold begins, that is as wlen_n falls
# through half supply in an address change alone: a pulse before it cuts the window, one after it
# is held off until the hold ends. The deck finds that place before the band: WE's edge alone,
# then the address change to word 1 alone, each timed 50% to 50% from its pins, and prints how
# far the band's centre, we_first + 20 ps, lies from it. we_first is set by the rows for each
# corner.
WE_PARAM = "we_first"
WE_PART_PARAM = "we_part"
WE_PART_CASES = 21
WE_LATEST_NS = 1.6
WE_HIGH_NS = 3.2
WE_SETTLE_NS = 6.6
WE_READ_NS = 6.6
WE_WRITTEN = 1
WE_SETTLE_WORD = 7
WE_SETTLE_VALUE = 0xFFFF
WE_DATA = (0x3C3C, 0xC3C3)
WE_HOLD_WORDS = [0, 2, 3, 4, 5, 6, 8, 9, 10, 11, 12, 13, 14, 15]


def we_band(name="we_band", max_step_ps=50):
    bench = Bench(name, "melwake WE band: writes 1 ps apart where WE's pulse meets the read "
                  "window as it opens", 0)
    bench.max_step_ps = max_step_ps
    bench.params[WE_PARAM] = 1.1
    bench.params[WE_PART_PARAM] = 0
    contents = {word: 0x0000 for word in range(WORDS)}
    contents[WE_SETTLE_WORD] = WE_SETTLE_VALUE
    contents[WE_WRITTEN] = WE_DATA[1]
    load(bench, lambda word, bit: (contents[word] >> bit) & 1)
    wake(bench)
    bench.address = [ShiftedPin(f"A{bit}") for bit in range(4)]
    bench.data = [ShiftedPin(f"D{bit}") for bit in range(BITS)]
    bench.write_enable = ShiftedPin("WE")
    for pin in bench.address + bench.data + [bench.write_enable]:
        pin.param = f"{WE_PARAM}+{WE_PART_PARAM}*{WE_PART_CASES * BAND_STEP_NS!r}"

    def move(pins, time_ns, value, shifted=False):
        for bit, pin in enumerate(pins):
            level = (value >> bit) & 1
            if level != current_level(pin):
                pin.set(time_ns, level, shifted)

    # READY's read of word 0, then word 7; WE's edge alone on word 7 with D at its own word; the
    # address change to word 1 alone; word 7 again, from where the band starts
    move(bench.address, 40.0, WE_SETTLE_WORD)
    move(bench.data, 40.0, WE_SETTLE_VALUE)
    bench.check("bit_errors", 40.0 + SAMPLE_NS, WE_SETTLE_VALUE)
    bench.write_enable.set(46.0, 1)
    bench.write_enable.set(46.0 + WE_HIGH_NS, 0)
    bench.check("bit_errors", 52.0 - 0.1, WE_SETTLE_VALUE)
    move(bench.address, 52.0, WE_WRITTEN)
    bench.check("bit_errors", 52.0 + SAMPLE_NS, contents[WE_WRITTEN])
    time = 58.0
    move(bench.address, time, WE_SETTLE_WORD)
    windows = []
    for case in range(WE_PART_CASES):
        bench.check("bit_errors", time + WE_SETTLE_NS - 0.1, WE_SETTLE_VALUE)
        time += WE_SETTLE_NS
        offset = round(case * BAND_STEP_NS, 4)
        new = WE_DATA[case % 2]
        if new == contents[WE_WRITTEN]:
            raise ValueError("each write must change word 1")
        hold_word = WE_HOLD_WORDS[case % len(WE_HOLD_WORDS)]
        move(bench.address, time, WE_WRITTEN)
        move(bench.data, time, new)
        bench.write_enable.set(time + offset, 1, shifted=True)
        bench.write_enable.set(time + offset + WE_HIGH_NS, 0, shifted=True)
        hold = time + offset + WE_HOLD_NS
        move(bench.address, hold, hold_word, shifted=True)
        move(bench.data, hold, new ^ 0xFFFF, shifted=True)
        contents[WE_WRITTEN] = new
        back = time + WE_LATEST_NS + WE_HOLD_NS + BAND_HOLD_NS
        bench.check("bit_errors", back - 0.1, contents[hold_word])
        windows.append((time + 0.3, back, WE_SETTLE_VALUE, contents[hold_word]))
        move(bench.address, back, WE_WRITTEN)
        bench.check("bit_errors", back + WE_READ_NS - 0.1, new)
        windows.append((back - 0.05, back + WE_READ_NS, contents[hold_word], new))
        time = back + WE_READ_NS
        move(bench.address, time, WE_SETTLE_WORD)
        windows.append((time - 0.05, time + WE_SETTLE_NS, new, WE_SETTLE_VALUE))
    bench.check("bit_errors", time + WE_SETTLE_NS - 0.1, WE_SETTLE_VALUE)
    bench.windows = windows
    bench.saves += [f"A{bit}" for bit in range(4)] + ["WE", "xdut.atp", "xdut.xtim.wlen_n",
                                                      "xdut.wlen", "xdut.wen"]
    bench.extra += [f".csparam we_first_ns={WE_PARAM}"]
    bench.measures += [
        "meas tran place_we when v(we)=$&half rise=1 td=45.9n",
        "meas tran place_atp when v(xdut.atp)=$&half rise=1 td=46n",
        "meas tran place_first when v(a1)=$&half fall=1 td=51.9n",
        "meas tran place_hold when v(xdut.xtim.wlen_n)=$&half fall=1 td=52n",
        "let we_meet_ns = (place_hold - place_first - (place_atp - place_we)) * 1e9",
        f"let we_centre_ps = (we_first_ns + {BAND_CENTRE_NS} - we_meet_ns) * 1e3",
        "echo \"we_meet_ns = $&we_meet_ns\"",
        "echo \"we_centre_ps = $&we_centre_ps\"",
    ]
    # the run goes on past the last window, which post reads up to its end
    bench.stop_ns = round(time + WE_SETTLE_NS + 0.1, 2)
    return bench


# Restarts searched one run each where the restart's pulse meets the first window as it opens,
# down to the point where the cycle's events change. Each run wakes from a collapsed rail with
# word 14 on the address, so that READY reads word 14 (FFFF); word 7 (0000) is read at 40 ns and
# settles for 6 ns; A1 and A2 fall at 46 ns (word 7 to word 1, also 0000), and band_first plus
# the case's offset later A0 falls and A1, A2 and A3 rise (word 1 to word 14), so that every Q
# rises in the read. The run goes on 10 ns past the latest restart. The band of the restart band,
# band_first to band_first + 40 ps, is cut into SEARCH_PARTS parts, one a run (search_part): a
# run simulates its part's grid, SEARCH_GRID_PS apart, and then halves every interval whose two
# ends differ in the windows (WLEN rises after 46 ns), in the precharges (PRE_N falls after
# 46 ns) or in access by more than SEARCH_HALVE_NS, until it is narrower than SEARCH_FINEST_PS,
# for at most SEARCH_CASES restarts. The deck reads each access at the last time step before Q
# settles, up to a step short, so it halves at 0.2 ns where the post holds the ends to 0.3 ns.
# Offsets are counted in 1/1024 ps, so that every halving from the grid is exact, and each case's
# waves go to caseN_OFFSET.txt. The post times every case from the waves and counts the intervals
# left open, which its row holds at none.
SEARCH_PARAM = "restart_u"
SEARCH_UNITS_PER_PS = 1024
SEARCH_PARTS = 4
SEARCH_PART_PS = 10
SEARCH_GRID_PS = 5
SEARCH_FINEST_PS = 0.04
SEARCH_HALVE_NS = 0.2
SEARCH_CASES = 16
SEARCH_FIRST_NS = 46.0
SEARCH_AFTER_NS = 10.0
SEARCH_WORDS = {14: 0xFFFF, 7: 0x0000, 1: 0x0000}


class SearchPin(ShiftedPin):
    """An address pin whose restart edge sits band_first plus the case's offset later."""

    param = f"{BAND_PARAM}+{SEARCH_PARAM}*{1e-3 / SEARCH_UNITS_PER_PS!r}"


def search_case(saved):
    """One restart of the search at offset dnew (1/1024 ps units): run, measure, store as case
    nrun."""
    lim = "0.9*vdd_level"
    away = " + ".join(f"(v(q{bit}) lt {lim})" for bit in range(BITS))
    return [
        f"alterparam {SEARCH_PARAM} = $&dnew",
        "reset",
        "tran 100p {stop}n 0 {step}p",
        "let vdd_level = v(vdda)[0]",
        "let half = vdd_level / 2",
        "meas tran t_release when v(PD)=$&half fall=1",
        "meas tran vvdd_release find v(xdut.vvdd) at=t_release",
        "let vvdd_release_mv = abs(vvdd_release) * 1e3",
        "echo \"vvdd_release_mv = $&vvdd_release_mv\"",
        f"meas tran r0 when v(a0)=$&half fall=1 td={SEARCH_FIRST_NS}n",
        f"meas tran r1 when v(a1)=$&half rise=1 td={SEARCH_FIRST_NS}n",
        f"meas tran r2 when v(a2)=$&half rise=1 td={SEARCH_FIRST_NS}n",
        f"meas tran r3 when v(a3)=$&half rise=1 td={SEARCH_FIRST_NS}n",
        "let edges = vector(4)",
        "let edges[0] = r0",
        "let edges[1] = r1",
        "let edges[2] = r2",
        "let edges[3] = r3",
        "let redge = vecmin(edges)",
        "let n = length(time)",
        "let idx = vector(n)",
        "let late = time gt redge",
        f"let away = ({away}) gt 0",
        "let tend = time[vecmax(away * late * idx)]",
        "let acc_ns = (tend - redge) * 1e9",
        f"let after = time gt {SEARCH_FIRST_NS - 0.1}e-9",
        "let wl = v(xdut.wlen) gt half",
        "let nw = floor(mean(((wl[1,n-1] - wl[0,n-2]) gt 0.5) * after[1,n-1]) * (n-1) + 0.5)",
        "let pr = v(xdut.pre_n) lt half",
        "let np = floor(mean(((pr[1,n-1] - pr[0,n-2]) gt 0.5) * after[1,n-1]) * (n-1) + 0.5)",
        "echo \"search case $&nrun: offset $&dnew/1024 ps, $&nw windows, $&np precharges, "
        "access about $&acc_ns ns\"",
        "set tp = $curplot",
        "set cn = \"$&nrun\"",
        "set un = \"$&dnew\"",
        "wrdata case{$cn}_{$un}.txt " + " ".join(saved),
        "setplot const",
        "let dps[nrun] = dnew",
        "let nwin[nrun] = {$tp}.nw",
        "let npre[nrun] = {$tp}.np",
        "let acc[nrun] = {$tp}.acc_ns",
        "destroy $tp",
        "let nrun = nrun + 1",
    ]


def search_control(bench):
    grid = SEARCH_PART_PS // SEARCH_GRID_PS + 1
    units = SEARCH_UNITS_PER_PS

    def control(saved, measures):
        case = [line.replace("{stop}", ns(bench.stop_ns)).replace("{step}", str(bench.max_step_ps))
                for line in search_case(saved)]
        return [
            "set wr_singlescale",
            "set wr_vecnames",
            "setplot const",
            f"let dps = vector({SEARCH_CASES})",
            f"let nwin = vector({SEARCH_CASES})",
            f"let npre = vector({SEARCH_CASES})",
            f"let acc = vector({SEARCH_CASES})",
            f"let sa = vector({4 * SEARCH_CASES})",
            f"let sb = vector({4 * SEARCH_CASES})",
            "let nstack = 0",
            "let nrun = 0",
            "* the part's grid",
            "let g = 0",
            f"while g lt {grid}",
            f"  let dnew = (part * {SEARCH_PART_PS} + g * {SEARCH_GRID_PS}) * {units}",
        ] + ["  " + line for line in case] + [
            "  setplot const",
            "  if g gt 0",
            "    let sa[nstack] = g - 1",
            "    let sb[nstack] = g",
            "    let nstack = nstack + 1",
            "  end",
            "  let g = g + 1",
            "end",
            "* every interval whose ends differ, halved while it is wider than the finest step",
            "while nstack gt 0",
            "  let nstack = nstack - 1",
            "  let ia = sa[nstack]",
            "  let ib = sb[nstack]",
            "  let wide = (dps[ib] - dps[ia]) gt " + repr(SEARCH_FINEST_PS * units),
            "  let differ = (nwin[ia] ne nwin[ib]) or (npre[ia] ne npre[ib]) or "
            f"(abs(acc[ia] - acc[ib]) gt {SEARCH_HALVE_NS})",
            f"  if wide and differ and (nrun lt {SEARCH_CASES})",
            "    let dnew = (dps[ia] + dps[ib]) / 2",
        ] + ["    " + line for line in case] + [
            "    setplot const",
            "    let sa[nstack] = ia",
            "    let sb[nstack] = nrun - 1",
            "    let sa[nstack + 1] = nrun - 1",
            "    let sb[nstack + 1] = ib",
            "    let nstack = nstack + 2",
            "  end",
            "end",
            "echo \"search: $&nrun restarts run\"",
        ]
    return control


def restart_search():
    bench = Bench("restart_search", "melwake restart search: restarts one a run where the "
                  "restart's pulse meets the first window as it opens, halved to where the cycle "
                  "changes", 0)
    bench.params[BAND_PARAM] = 1.2
    bench.params["search_part"] = 0
    bench.params[SEARCH_PARAM] = 0
    load(bench, lambda word, bit: (SEARCH_WORDS.get(word, 0) >> bit) & 1)
    wake(bench)
    bench.address = [SearchPin(f"A{bit}", (14 >> bit) & 1) for bit in range(4)]

    def move(time_ns, word, shifted=False):
        for bit, pin in enumerate(bench.address):
            level = (word >> bit) & 1
            if level != current_level(pin):
                pin.set(time_ns, level, shifted)

    move(40.0, 7)
    move(SEARCH_FIRST_NS, 1)
    move(SEARCH_FIRST_NS, 14, shifted=True)
    bench.saves += [f"A{bit}" for bit in range(4)] + ["xdut.atp", "xdut.xtim.wlen_a",
                                                      "xdut.wlen", "xdut.pre_n"]
    bench.extra += [".csparam part=search_part", f".csparam band_first_ns={BAND_PARAM}"]
    bench.stop_ns = round(SEARCH_FIRST_NS + BAND_LATEST_NS + SEARCH_AFTER_NS, 2)
    bench.control = search_control(bench)
    return bench


def write(bench, folder=HERE):
    (folder / f"{bench.name}.sp").write_text(bench.deck())
    if bench.checks:
        (folder / f"{bench.name}.expect").write_text(bench.expectations())
    if hasattr(bench, "sense_windows"):
        rows = ["start_ns,end_ns,word,wordline,target_mv"] + [
            f"{s:.4f},{e:.4f},0x{w:04X},{line},{SPLIT_TARGET_MV:.1f}"
            for s, e, w, line in bench.sense_windows]
        (folder / f"{bench.name}.windows").write_text("\n".join(rows) + "\n")
    elif hasattr(bench, "windows"):
        rows = ["start_ns,end_ns,before,after"] + [
            f"{s:.4f},{e:.4f},0x{b:04X},0x{a:04X}" for s, e, b, a in bench.windows]
        (folder / f"{bench.name}.windows").write_text("\n".join(rows) + "\n")


def main(argv):
    if len(argv) > 2:
        print("usage: benches/gen_benches.py [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1]) if len(argv) == 2 else HERE
    for bench in [function(), wake_bench(), access(), sensing(), retention(), sleep(), energy(),
                  cut_cycle(), restart_band(), restart_band("restart_band_fine", 25), we_band(),
                  we_band("we_band_fine", 25), restart_search()]:
        write(bench, folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
