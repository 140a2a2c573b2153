import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import records  # noqa: E402

F_2LO = 2.45e9
# the lower RF tone, at which the gates' swing is compared with the pins'
F_RF = 2.454e9
FIGURES = ("op_ifp_v", "op_ifn_v", "op_x_v", "op_rfg_v", "op_rf_pair_ma", "load_4mhz_ohm", "load_5mhz_ohm", "load_6mhz_ohm")
DEVICE = """rf pair device swept at the stage's drain and source voltages
.include corner.inc
vd d 0 {drain}
vs s 0 {source}
vg g 0 {gate}
xm d g s 0 sg13_lv_nmos w=128u l=0.13u ng=32
.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
dc vg {low} {high} 0.0005
let id = -i(vd)
wrdata device.txt id
.endc
.end
"""


class CheckError(Exception):
    pass


def figures(log):
    text = records.read_text(log, CheckError)
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise CheckError(f"{log}: {len(values)} lines of {name}, not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise CheckError(f"{log}: {name} = {values[0]!r} is not a number") from None
    return found


def table(path, columns):
    lines = records.read_lines(path, CheckError)
    try:
        data = np.array([[float(word) for word in line.split()] for _, line in lines[1:]])
    except ValueError:
        raise CheckError(f"{path}: a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 3:
        raise CheckError(f"{path}: not a table of {columns} columns")
    return data


def amplitude(times, values, frequency):
    """Peak amplitude at `frequency` over a uniform record whose last sample closes the window."""
    periods = (times[-1] - times[0]) * frequency
    if abs(periods - round(periods)) > 1e-6:
        raise CheckError(f"the record spans {periods:.7f} periods of {frequency:g} Hz, not a whole number")
    samples, phase = values[:-1], 2 * np.pi * frequency * (times[:-1] - times[0])
    return 2 * abs(np.mean(samples * np.exp(-1j * phase)))


def slope(gates, currents, current):
    """dgm/dID at `current` from a sweep of the drain current against the gate voltage."""
    gm = np.gradient(currents, gates)
    dgm = np.gradient(gm, gates)
    if not currents[0] < current < currents[-1]:
        raise CheckError(f"the sweep from {currents[0]:.3e} to {currents[-1]:.3e} A misses {current:.3e} A")
    return float(np.interp(current, currents, dgm / gm)), float(np.interp(current, currents, gm))


def channel_figures(record):
    """From a record of time, ids1, ids2, gm1, gm2, the gates' and the pins' differential RF voltage: the
    2LO amplitude of the channel current of both devices, that of their mean gm, and the gates' RF swing over
    the pins'."""
    data = table(record, 7)
    times = data[:, 0]
    i2 = amplitude(times, data[:, 1] + data[:, 2], F_2LO)
    g2 = amplitude(times, (data[:, 3] + data[:, 4]) / 2, F_2LO)
    pins = amplitude(times, data[:, 6], F_RF)
    if pins == 0:
        raise CheckError(f"{record}: no RF at the pins")
    return i2, g2, amplitude(times, data[:, 5], F_RF) / pins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gaincheck.py", description="the stage's gain against I2 RL (dgm/dID) / 4")
    parser.add_argument("--log", required=True, help="gaincheck.sp's log")
    parser.add_argument("--source", required=True, help="the record of the RF pair's source current")
    parser.add_argument("--channel", required=True, help="the record of the RF devices' ids and gm and the RF voltages")
    parser.add_argument("--gain-db", type=float, required=True, help="the measured conversion gain")
    args = parser.parse_args(argv)
    try:
        op = figures(args.log)
        record = table(args.source, 2)
        i2 = amplitude(record[:, 0], record[:, 1], F_2LO)
        drain = (op["op_ifp_v"] + op["op_ifn_v"]) / 2
        Path("device.sp").write_text(DEVICE.format(drain=drain, source=op["op_x_v"], gate=op["op_rfg_v"],
                                                   low=op["op_x_v"] + 0.05, high=op["op_x_v"] + 0.75))
        run = subprocess.run(["ngspice", "-b", "device.sp"], capture_output=True, text=True)
        if run.returncode or re.search(r"^(Error|ERROR)", run.stdout + run.stderr, re.M):
            raise CheckError("device.sp: ngspice failed")
        sweep = table("device.txt", 2)
        per_device = op["op_rf_pair_ma"] * 1e-3 / 2
        ratio, gm = slope(sweep[:, 0], sweep[:, 1], per_device)
        load = op["load_5mhz_ohm"]
        predicted = 20 * math.log10(i2 * load * ratio / 4)
        i2_channel, g2, gates = channel_figures(args.channel)
        channel = 20 * math.log10(i2_channel * load * ratio / 4 * gates)
        wave = 20 * math.log10(load * g2 / 2 * gates)
    except CheckError as error:
        print(f"gaincheck: {error}", file=sys.stderr)
        return 1
    print(f"i2_ma = {i2 * 1e3:.4f}")
    print(f"rf_device_ua = {per_device * 1e6:.2f}")
    print(f"gm_over_id = {gm / per_device:.2f}")
    print(f"dgm_did = {ratio:.2f}")
    print(f"load_ohm = {load:.0f}")
    print(f"predicted_gain_db = {predicted:.2f}")
    print(f"i2_channel_ma = {i2_channel * 1e3:.4f}")
    print(f"gate_over_pin = {gates:.4f}")
    print(f"predicted_channel_gain_db = {channel:.2f}")
    print(f"gm_2lo_ms = {g2 * 1e3:.4f}")
    print(f"predicted_wave_gain_db = {wave:.2f}")
    print(f"measured_gain_db = {args.gain_db:.2f}")
    print(f"difference_db = {args.gain_db - predicted:.2f}")
    print(f"difference_channel_db = {args.gain_db - channel:.2f}")
    print(f"difference_wave_db = {args.gain_db - wave:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
