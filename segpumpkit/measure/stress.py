# ------------------------------------------------------------------------------
# stress.py    largest terminal voltages of every MOS device
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .netlist import Circuit, Device, mos_devices, read_spice
from .numbers import MeasureError, microseconds
from .options import in_folder, needed
from .raw import read_raw


@dataclass(frozen=True)
class Stress:
    device: Device
    pair:   str
    volts:  float
    time:   float


def device_stress(waveforms, devices):
    found = []
    for device in devices:
        try:
            drain, gate, source = (waveforms.node(net) for net in device.nets[:3])
        except MeasureError as error:
            raise MeasureError(f"{error}, a terminal of {device.name}") from None
        worst = None
        for pair, difference in (("gs", gate - source), ("ds", drain - source), ("gd", gate - drain)):
            magnitude = np.abs(difference)
            index = int(np.argmax(magnitude))
            if worst is None or magnitude[index] > worst.volts:
                worst = Stress(device, pair, float(magnitude[index]), float(waveforms.time[index]))
        found.append(worst)
    return found


def run_stress(arguments):
    deck = in_folder(arguments.dir, arguments.deck, "--deck")
    raw = in_folder(arguments.dir, arguments.raw, "--raw")
    netlist = needed(arguments.netlist, "--netlist", "SIGNOFF_NETLIST")

    circuit = Circuit()
    read_spice(netlist, circuit, include=True)
    read_spice(deck, circuit, title=True)
    devices = mos_devices(circuit)
    if not devices:
        raise MeasureError(f"no sky130 MOS device in {deck} and {netlist}")
    if not any("_01v8" in device.model for device in devices):
        raise MeasureError(f"no 01v8 device in {deck} and {netlist}, so vstress_lv_v has nothing to judge")

    found = device_stress(read_raw(raw), devices)
    worst = max(found, key=lambda stress: stress.volts)
    worst_low = max((stress for stress in found if "_01v8" in stress.device.model), key=lambda stress: stress.volts)

    low = sum("_01v8" in device.model for device in devices)
    print(f"stress: {len(devices)} MOS devices, {low} of them 01v8")
    for label, stress in (("device", worst), ("01v8 device", worst_low)):
        print(f"stress: worst {label} {stress.device.name} ({stress.device.model}) {stress.pair} "
              f"{stress.volts:.4f} V at {microseconds(stress.time)}")
    print(f"vstress_v = {worst.volts:.4f}")
    print(f"vstress_lv_v = {worst_low.volts:.4f}")
    return 0
