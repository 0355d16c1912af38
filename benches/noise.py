"""Input-referred noise estimate: .noise of the tracking channel, folded by the track-and-hold."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from escalo import noise, rawfile, spice  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import servo as servo_bench  # noqa: E402

FCHOP = 5e3
FSIG = 100.0

# The two banks of an output are read in turn, so the buffer sees a held sequence at twice the
# chopping rate, and it never sees a tracking varactor.
HOLD_RATE = 2 * FCHOP

# band of the tracking gain's flat top, between the pseudo-resistor's corner and the loop's bandwidth
SETTLED_BAND = (20.0, 1e3)

# held node's capacitance is read at this frequency, far above the 1 GOhm feed's corner
CAP_FREQ = 100e3

# demodulator phases with bank A tracking, shared by both decks
BANK_A_TRACKING = """vtrka trka 0 {vdd}
vtrkab trkab 0 0
vtrkb trkb 0 0
vtrkbb trkbb 0 {vdd}
vrda rda 0 0
vrdab rdab 0 {vdd}
vrdb rdb 0 0
vrdbb rdbb 0 {vdd}
vbsta bsta 0 0
vbstb bstb 0 0
"""

# servo chopper in PH1 and the servo held in its power-on clear, which gives it an operating point
# and holds its outputs on vcm, so C_s loads the summing nodes as in operation; its inputs sit at
# the followers' output level
SERVO_CLEAR = """vsph1 sph1 0 {vdd}
vsph1b sph1b 0 0
vsph2 sph2 0 0
vsph2b sph2b 0 {vdd}
vsht sht 0 0
vshtb shtb 0 {vdd}
vservo_pull servo_pull 0 {vdd}
vservo_pullb servo_pullb 0 0
vjoinb joinb 0 0
vfastb fastb 0 {vdd}
vservo_in servo_in 0 0.7
xservo servo_in servo_in vsp vsn joinb fastb servo_pull servo_pullb trka trkab trkb trkbb vcm vbn ibias vdd 0 servo
"""

# front end, OTA and demodulator with the chopper static in PH1 and bank A tracking, shared by the
# noise deck and the model bench
TRACKING_CHANNEL = """vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vrng rng 0 {rng}
vrngb rngb 0 {rngb}
vrstb rstb 0 {vdd}
vpullb pullb 0 {vdd}
""" + BANK_A_TRACKING + """xfront inp inn snp snn onp onn ph1 ph1b ph2 ph2b rng rngb rstb pullb vcm vdd 0
+ vsp vsn sph1 sph1b sph2 sph2b sht shtb front
xota snp snn onp onn onp onn vcm vbn ibias vdd 0 ota
xdemod onp onn dp dn trka trkab trkb trkbb rda rdab rdb rdbb bsta bstb vdd 0 demod
""" + SERVO_CLEAR

DECK = """Escalo tracking-channel noise, range {range_name}
.include {header}
.include {netlist}
.options sparse

vdd vdd 0 {vdd}
ibias ibias 0 100n

* noiseless source, as input-referred noise is defined
vmid mid 0 {half}
vdiff inps mid dc 0 ac 1
rinp inps inp 10k noisy=0
rinn mid inn 10k noisy=0

* chopper static in PH1, bank A tracking
{tracking_channel}
.control
set num_threads=1
noise v(onp,onn) vdiff dec 20 10 10meg
setplot noise1
write {raw} onoise_spectrum inoise_spectrum
.endc
.end
"""


CAP_DECK = """Escalo held-node capacitance while tracking
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
ibias ibias 0 100n

* OTA for vcm only, tracked level fed through 1 GOhm
xota vcm vcm o1 o2 o1 o2 vcm vbn ibias vdd 0 ota
rfeedp vcm onp 1g
rfeedn vcm onn 1g

* bank A tracking, bank B holding, boost lines low
{bank_a_tracking}xdemod onp onn dp dn trka trkab trkb trkbb rda rdab rdb rdbb bsta bstb vdd 0 demod
iprobe 0 xdemod.held_ap dc 0 ac 1

.control
set num_threads=1
ac lin 1 {freq} {freq}
let cap = imag(1/v(xdemod.held_ap))/(2*pi*{freq})
print cap
.endc
.end
"""


# The servo's output enters the summing node through C_s as an input does through C_in, 30 against
# 100 units of the same MIM, so its noise is referred to the input by their ratio.
SERVO_RATIO = 0.3

SERVO_DECK = """Escalo servo output noise in normal mode
.include {header}
.include {netlist}
.options sparse

vdd vdd 0 {vdd}
ibias ibias 0 100n
xota vcm vcm ota_p ota_n ota_p ota_n vcm vbn ibias vdd 0 ota

* the channel's DC gain closes the servo's loop for the operating point; above a few Hz it takes
* nothing, and the channel's own noise is left to the other decks
{channel}
{normal_mode}
* C_s from each output to the summing node, which the OTA holds at AC ground
xcsp 0 vsp 0 mim30
xcsn 0 vsn 0 mim30

.control
set num_threads=1
noise v(vsp,vsn) vdisturb dec 20 10 10meg
setplot noise1
write {raw} onoise_spectrum
.endc
.end
"""


def servo_psd(folder, env):
    """Input-referred PSD (V^2/Hz) at FSIG of the servo's output noise as the channel samples it."""
    vdd = float(env["SIGNOFF_VDD"])
    raw = os.path.join(folder, "noise_servo.raw")
    deck = os.path.join(folder, "noise_servo.sp")
    stand_in = servo_bench.channel(0.0).replace("vdisturb disturb 0 0\n", "vdisturb disturb 0 dc 0 ac 1\n")
    if "ac 1" not in stand_in:
        raise SystemExit("noise: the servo deck's input source was not found")
    with open(deck, "w") as handle:
        handle.write(SERVO_DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], vdd=vdd,
                                       channel=stand_in, raw=raw,
                                       normal_mode=servo_bench.NORMAL_MODE.format(vdd=vdd)))
    print("noise: ngspice on the servo's output")
    spice.run(deck, folder, "the servo's output", "noise")
    if not os.path.exists(raw):
        raise SystemExit("noise: ngspice wrote no raw file for the servo")
    plot = rawfile.read(raw)
    psd = np.abs(plot["onoise_spectrum"]) ** 2
    return SERVO_RATIO**2 * noise.sampled_held_psd(plot.scale, psd, FSIG, HOLD_RATE)


def track_cap(folder, env):
    """Capacitance of one held node while it tracks, from this corner's own netlist."""
    deck = os.path.join(folder, "track_cap.sp")
    with open(deck, "w") as handle:
        vdd = float(env["SIGNOFF_VDD"])
        handle.write(CAP_DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], vdd=vdd,
                                     freq=CAP_FREQ, bank_a_tracking=BANK_A_TRACKING.format(vdd=vdd)))
    print("noise: ngspice on the held node's capacitance")
    log = spice.run(deck, folder, "the held node's capacitance", "noise")
    values = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("cap =")]
    if len(values) != 1:
        raise SystemExit("noise: the held node's capacitance was not printed")
    cap = float(values[0])
    if not 0.5e-12 < cap < 10e-12:
        raise SystemExit(f"noise: held node's capacitance {cap} F is out of range")
    return cap


def run_range(name, rng, folder, env):
    vdd = float(env["SIGNOFF_VDD"])
    raw = os.path.join(folder, f"noise_{name}.raw")
    deck = os.path.join(folder, f"noise_{name}.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(range_name=name, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                 vdd=vdd, half=vdd / 2, raw=raw,
                                 tracking_channel=TRACKING_CHANNEL.format(vdd=vdd, rng=rng * vdd,
                                                                          rngb=(1 - rng) * vdd)))

    # run ngspice and refuse a run that did not finish
    print(f"noise: ngspice on the {name} range")
    spice.run(deck, folder, f"the {name} range", "noise")
    if not os.path.exists(raw):
        raise SystemExit(f"noise: ngspice wrote no raw file for the {name} range")
    return rawfile.read(raw)


def estimate(plot, temp_c, track_cap):
    """Input-referred density (V/rtHz) at FSIG, the settled gain, the fold over S(FCHOP) and the
    tracking bandwidth (Hz), where the gain above the flat band falls 3 dB under it."""
    freq = plot.scale
    onoise = np.abs(plot["onoise_spectrum"])
    inoise = np.abs(plot["inoise_spectrum"])

    # The held level at the end of the track window is the settled step of the chopped input, so the
    # noise is referred by the gain of the flat band, where neither the pseudo-resistor's high-pass
    # (a corner of a few Hz) nor the loop's bandwidth (about 10 kHz) takes anything. That band's
    # highest point stands for it, since both sides only lower the gain.
    flat = (freq >= SETTLED_BAND[0]) & (freq <= SETTLED_BAND[1])
    if not flat.any():
        raise SystemExit(f"noise: the sweep has no point from {SETTLED_BAND[0]:g} to {SETTLED_BAND[1]:g} Hz")
    gain = np.max(onoise[flat] / inoise[flat])
    # The folded share of the OTA's white noise grows with this bandwidth.
    above = (freq > SETTLED_BAND[1]) & (onoise / inoise < gain / np.sqrt(2))
    if not above.any():
        raise SystemExit("noise: the gain never falls 3 dB under its flat band in the sweep")
    bandwidth = freq[np.argmax(above)]

    # OTA output noise sampled at twice the chopping rate, demodulated and held
    psd = onoise**2
    held = noise.held_psd(freq, psd, FSIG, HOLD_RATE)
    fold = noise.odd_harmonic_sum(freq, psd, FSIG, HOLD_RATE) / np.interp(FCHOP, freq, psd)

    # both varactors of a differential sample add their kT/C
    ktc = 2 * noise.ktc_psd(temp_c, track_cap, HOLD_RATE)

    density = noise.input_referred(held, ktc, gain)
    return density, gain, fold, bandwidth


def main():
    env = os.environ
    folder = env.get("SIGNOFF_DIR", ".")
    temp_c = float(env["SIGNOFF_TEMP"])

    cap = track_cap(folder, env)
    print(f"noise: held node {1e12 * cap:.3f} pF while tracking")

    servo = servo_psd(folder, env)
    print(f"noise: servo {1e9 * np.sqrt(servo):.1f} nV/rtHz at the input, as sampled")

    densities = {}
    for name, rng in (("high", 1), ("low", 0)):
        plot = run_range(name, rng, folder, env)
        density, gain, fold, bandwidth = estimate(plot, temp_c, cap)
        densities[name] = np.sqrt(density**2 + servo)
        print(f"noise: {name} range, settled gain {20 * np.log10(gain):.2f} dB, "
              f"tracking bandwidth {1e-3 * bandwidth:.1f} kHz, "
              f"{fold:.2f} times S(5 kHz) folded, {1e9 * density:.1f} nV/rtHz without the servo, "
              f"{1e9 * densities[name]:.1f} with it")

    print("noise: estimate from .noise with track-and-hold folding, not a periodic noise analysis")
    print(f"vn_nv = {1e9 * densities['high']:.4g}")
    print(f"vn_lo_nv = {1e9 * densities['low']:.4g}")
    print(f"vn_servo_nv = {1e9 * np.sqrt(servo):.4g}")


if __name__ == "__main__":
    main()
