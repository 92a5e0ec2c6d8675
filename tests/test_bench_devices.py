"""Device list of the negative pump bench"""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
PUMP = ROOT / "spice" / "pump_neg.sp"
BENCH = ROOT / "bench" / "pump_neg.sp"
THIN = re.compile(r"sky130_fd_pr__([np]fet_01v8)$")


def thin_devices_of_pump():
    """List each 1.8 V MOSFET of the pump with its kit model."""
    devices = []
    for line in PUMP.read_text().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].startswith("x"):
            continue
        match = THIN.match(words[5])
        if match:
            devices.append(f"{words[0]}.msky130_fd_pr__{match.group(1)}")
    return devices


def thin_devices_of_bench():
    """Read the bench's thin-oxide list, with its continuation lines."""
    lines = BENCH.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("set thin_devices = ("))
    text = lines[start].split("(", 1)[1]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    return text.replace(")", " ").split()


def test_bench_lists_every_thin_device():
    print("test: comparing the bench's thin-oxide list with spice/pump_neg.sp")
    pump = thin_devices_of_pump()
    assert len(pump) > 50
    assert sorted(thin_devices_of_bench()) == sorted(pump)
