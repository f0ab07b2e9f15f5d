import numpy as np

from conftest import ramp, write_table
from melwake import clamped
from melwake.waves import WaveError

VDD = 1.2


def signals(times, q_rises=None, clamp_fall=4e-9, ready_rise=8e-9):
    q_rises = q_rises or {}
    columns = {
        "time": times,
        "xdut.clamp": ramp(times, clamp_fall, None, VDD, 0.0),
        "ready": ramp(times, ready_rise, None, 0.0, VDD),
    }
    for bit in range(16):
        start = q_rises.get(bit)
        columns[f"q{bit}"] = ramp(times, start, None, 0.0, VDD) if start else np.zeros_like(times)
    return columns


def run(folder, columns, capsys):
    write_table(folder / "waves.txt", columns)
    code = clamped.main(["clamped"])
    return code, capsys.readouterr()


def test_quiet_outputs_pass(run_folder, capsys):
    times = np.linspace(0, 12e-9, 1201)
    code, out = run(run_folder, signals(times, {3: 9e-9}), capsys)
    assert code == 0
    assert "early_q_errors = 0" in out.out
    assert "wakes_checked = 1" in out.out


def test_bits_high_before_ready_are_counted(run_folder, capsys):
    times = np.linspace(0, 12e-9, 1201)
    # bit 1 rises between the release and READY, bit 2 before the release and stays high
    code, out = run(run_folder, signals(times, {1: 6e-9, 2: 2e-9, 5: 9e-9}), capsys)
    assert code == 0
    assert "early_q_errors = 2" in out.out


def test_bit_high_only_before_release_passes():
    times = np.linspace(0, 12e-9, 1201)
    columns = signals(times)
    columns["q0"] = ramp(times, 1e-9, 3e-9, 0.0, VDD)
    windows = clamped.wake_windows(columns, VDD)
    assert windows[0][0] == np.float64(windows[0][0])
    assert abs(windows[0][0] - 4.05e-9) < 1e-12 and abs(windows[0][1] - 8.05e-9) < 1e-12
    assert clamped.early_bits(columns, windows, VDD) == 0


def test_two_wakes_take_their_own_release():
    times = np.linspace(0, 30e-9, 3001)
    columns = signals(times)
    # released at 4 ns, clamped again at 12 ns, released at 20 ns
    columns["xdut.clamp"] = VDD - ramp(times, 4e-9, 12e-9, 0.0, VDD) - ramp(times, 20e-9, None, 0.0, VDD)
    columns["ready"] = ramp(times, 8e-9, 10e-9, 0.0, VDD) + ramp(times, 24e-9, None, 0.0, VDD)
    # q7 high between the second release and the second READY only
    columns["q7"] = ramp(times, 21e-9, 23e-9, 0.0, VDD)
    windows = clamped.wake_windows(columns, VDD)
    assert len(windows) == 2
    assert abs(windows[0][0] - 4.05e-9) < 1e-11
    assert abs(windows[1][0] - 20.05e-9) < 1e-11
    assert clamped.early_bits(columns, windows, VDD) == 1
    # the same bit high inside the first window instead
    columns["q7"] = ramp(times, 5e-9, 7e-9, 0.0, VDD)
    assert clamped.early_bits(columns, windows, VDD) == 1
    # and high while clamped, between the windows, which is no error
    columns["q7"] = ramp(times, 14e-9, 16e-9, 0.0, VDD)
    assert clamped.early_bits(columns, windows, VDD) == 0


def test_ready_without_release_fails(run_folder, capsys):
    times = np.linspace(0, 12e-9, 1201)
    columns = signals(times)
    columns["xdut.clamp"] = np.full_like(times, 0.0)
    code, out = run(run_folder, columns, capsys)
    assert code == 1
    assert "no CLAMP release" in out.err


def test_ready_never_rises_fails(run_folder, capsys):
    times = np.linspace(0, 12e-9, 1201)
    columns = signals(times)
    columns["ready"] = np.zeros_like(times)
    code, out = run(run_folder, columns, capsys)
    assert code == 1
    assert "READY never rises" in out.err


def test_missing_and_garbled_files_fail(run_folder, capsys):
    assert clamped.main(["clamped"]) == 1
    (run_folder / "waves.txt").write_text("time v(ready)\n0 x\n1 2\n")
    assert clamped.main(["clamped"]) == 1
    capsys.readouterr()


def test_missing_column_fails(run_folder, capsys):
    times = np.linspace(0, 12e-9, 1201)
    columns = signals(times)
    del columns["q9"]
    code, out = run(run_folder, columns, capsys)
    assert code == 1
    assert "q9" in out.err
