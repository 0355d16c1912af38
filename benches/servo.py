"""Servo integrator alone: the offset it holds in normal mode, and its loop sign in FAST."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import rawfile, spice  # noqa: E402

# The channel between the servo and its inputs is stood in for by its DC gain from the servo's
# differential output to the channel output, G_d C_s / C_fb = 1.9 x 30, with the polarity of the
# front end's servo chopper, around the followers' output level.
CHANNEL_GAIN = 57.0
OUTPUT_LEVEL = 0.5

# An offset held at the output is referred to the input by the high range's lowest gain in the
# specification, 43 dB, so the figure is never optimistic.
LEAST_GAIN = 10 ** (43 / 20)

# The channel's output clips near 0.6 V differential, and carries nothing of the servo while the
# reset holds the servo chopper open, which ends a period after the clear.
OUTPUT_SPAN = 0.6

# the FAST run: clear, then an output error the loop must take out
CLEAR_END = 200e-6
RELEASE = 400e-6
FAST_START = 500e-6
DISTURBANCE = 0.2
FAST_STOP = 3.5e-3

# Node currents near 1e-18 A set the held offset, so the operating point lowers gmin from ngspice's
# default 1e-12 S, which would stand a 1 TOhm path beside each pseudo-resistor, to 1e-15 S. Lower
# values found no operating point at slow_cold. At slow_cold 1e-15 S still carries about two thirds
# of the pseudo-resistors' small-signal current, so the leakage term read there is low by up to about
# three times; at tt and fast_hot gmin carries under a fifth.
# the servo in normal mode with bank A tracking, shared with the noise bench
# The switched-capacitor common-mode loop's capacitors hold no DC, so a noiseless DC stand-in of that
# loop gives the operating point; its noise would be common mode alone.
NORMAL_MODE = """vfastb fastb 0 {vdd}
vjoinb joinb 0 {vdd}
vpull pull 0 0
vpullb pullb 0 {vdd}
vtrka trka 0 {vdd}
vtrkab trkab 0 0
vtrkb trkb 0 0
vtrkbb trkbb 0 {vdd}
xservo outp outn vsp vsn joinb fastb pull pullb trka trkab trkb trkbb vcm vbn ibias vdd 0 servo
bcontrol xservo.ctrl 0 v = v(xservo.vbp) + 2*((v(vsp) + v(vsn))/2 - v(vcm))
"""

HOLD_DECK = """Escalo servo, held offset in normal mode
.include {header}
.include {netlist}
.options gmin=1e-15

vdd vdd 0 {vdd}
ibias ibias 0 100n

* OTA for vcm and the bias lines only
xota vcm vcm ota_p ota_n ota_p ota_n vcm vbn ibias vdd 0 ota

{channel}
{normal_mode}
.control
set num_threads=1
op
print v(outp)-v(outn)
print v(outp)-v(xservo.xp)-v(outn)+v(xservo.xn)
print v(vsp) v(vsn)
.endc
.end
"""

FAST_DECK = """Escalo servo, loop sign in FAST
.include {header}
.include {netlist}

vdd vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n
xota vcm vcm ota_p ota_n ota_p ota_n vcm vbn ibias vdd 0 ota

{channel}
* power-on clear, then FAST
vpull pull 0 pwl(0 {vdd} {clear_end} {vdd} {clear_edge} 0)
epullb pullb 0 vdd pull 1
vfast fast 0 pwl(0 0 {fast_start} 0 {fast_edge} {vdd})
efastb fastb 0 vdd fast 1
bjoinb joinb 0 v = (v(fast) > {half} || v(pull) > {half}) ? 0 : v(vdd)

* track windows of the two banks, clocks 3 to 14 and 19 to 30 of a 200 us period, 5 ns edges
vtrka trka 0 pulse(0 {vdd} 18.75u 5n 5n 74.995u 200u)
vtrkb trkb 0 pulse(0 {vdd} 118.75u 5n 5n 74.995u 200u)
etrkab trkab 0 vdd trka 1
etrkbb trkbb 0 vdd trkb 1
xservo outp outn vsp vsn joinb fastb pull pullb trka trkab trkb trkbb vcm vbn ibias vdd 0 servo

.control
set num_threads=1
tran 1u {stop} uic
write servo_fast.raw v(outp) v(outn) v(vsp) v(vsn)
.endc
.end
"""


def channel(disturbance):
    """Bench sources for the channel: output = G (vsp - vsn) + disturbance, clipped, about its level."""
    if disturbance:
        source = f"pwl(0 0 {FAST_START} 0 {FAST_START + 1e-6} {disturbance})"
        released = f"pwl(0 0 {RELEASE} 0 {RELEASE + 1e-6} 1)"
    else:
        source, released = "0", "1"
    differential = f"min(max({CHANNEL_GAIN}*(v(vsp) - v(vsn)) + v(disturb), -{OUTPUT_SPAN}), {OUTPUT_SPAN})"
    return (f"vdisturb disturb 0 {source}\n"
            f"vreleased released 0 {released}\n"
            f"boutp outp 0 v = {OUTPUT_LEVEL} + v(released)*{differential}/2\n"
            f"boutn outn 0 v = {OUTPUT_LEVEL} - v(released)*{differential}/2\n")


def simulate(folder, name, text, what):
    return spice.write_and_run(folder, name, text, what, "servo")


def printed(log, name):
    values = [line.split("=", 1)[1] for line in log.splitlines() if line.strip().startswith(name + " =")]
    if len(values) != 1:
        raise SystemExit(f"servo: {name} was printed {len(values)} times")
    return float(values[0])


def main():
    env = os.environ
    folder = env.get("SIGNOFF_DIR", ".")
    vdd = float(env["SIGNOFF_VDD"])
    common = {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"], "vdd": vdd}
    print(f"servo: corner {env.get('SIGNOFF_CORNER', '?')}, {vdd} V, {env['SIGNOFF_TEMP']} C", flush=True)

    # normal mode: the output at which the integrator's input current is zero
    hold = HOLD_DECK.format(channel=channel(0.0), normal_mode=NORMAL_MODE.format(vdd=vdd), **common)
    log = simulate(folder, "servo_hold", hold, "the held offset")
    held = printed(log, "v(outp)-v(outn)")
    leakage = printed(log, "v(outp)-v(xservo.xp)-v(outn)+v(xservo.xn)")
    low, high = printed(log, "v(vsp)"), printed(log, "v(vsn)")
    if not 0.1 < low < vdd - 0.1 or not 0.1 < high < vdd - 0.1:
        raise SystemExit(f"servo: outputs at {low:.3f} and {high:.3f} V, so the hold has no operating point")
    print(f"servo: held output offset {1e3 * held:.3f} mV, of which {1e3 * leakage:.3f} mV across the "
          "pseudo-resistors", flush=True)

    # FAST: an output error of 200 mV must be taken out, not driven to a rail
    simulate(folder, "servo_fast", FAST_DECK.format(
        channel=channel(DISTURBANCE), clear_end=CLEAR_END, clear_edge=CLEAR_END + 5e-9, fast_start=FAST_START,
        fast_edge=FAST_START + 5e-9, half=vdd / 2, stop=FAST_STOP, **common), "the loop in FAST")
    plot = rawfile.read(os.path.join(folder, "servo_fast.raw"))
    t = plot.scale
    output = plot["v(outp)"] - plot["v(outn)"]
    last = t >= FAST_STOP - 200e-6
    if not last.any():
        raise SystemExit("servo: the FAST run ended early")
    residual = output[last].mean()
    print(f"servo: output error {1e3 * DISTURBANCE:.0f} mV in FAST leaves {1e3 * residual:.3f} mV after "
          f"{1e3 * (FAST_STOP - FAST_START):.1f} ms", flush=True)

    print("servo: the channel is stood in for by its DC gain; figures from transistors")
    print(f"held_uv = {1e6 * abs(held) / LEAST_GAIN:.4g}")
    print(f"leak_mv = {1e3 * abs(leakage):.4g}")
    print(f"fast_residual_mv = {1e3 * abs(residual):.4g}")


if __name__ == "__main__":
    main()
