"""Real-number channel model, its block simulations and one transistor run."""
import argparse
import os
import resource
import subprocess
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, ROOT)
sys.path.insert(0, BENCHES)

import noise as noise_bench  # noqa: E402
from escalo import edges, rawfile, sine, spice  # noqa: E402

# bench clock of 160 kHz, which the sequencer divides by 32
CLOCK_PERIOD = 6.25e-6
FCHOP = 1 / (32 * CLOCK_PERIOD)

# Sequencer pins with their bench sources, and its phase bits, each least significant first as
# rtl/seq_cosim.sv packs them. The bridges of the demodulator's run are written from these two.
SEQUENCER_PINS = {
    "clk": "pulse(0 {vdd} 12u 5n 5n 3.12u 6.25u)",
    "rst_n": "pwl(0 0 20u 0 20.005u {vdd})",
    "range": "pwl(0 0 10u {vdd})",
    "settle": "0",
}
SEQUENCER_PHASES = ("chop", "shut", "trka", "trkb", "bsta", "bstb", "rda", "rdb", "rst", "rng", "pull", "fast")

# tones of the sweep, 1 mV peak differential
TONES = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 150.0, 200.0, 500.0, 1000.0, 2000.0)
AMPLITUDE = 1e-3
GAIN_TONE = 100.0
FLAT_TONE = 0.5

# Each model record settles for one period and at least 2 ms (16 follower time constants), then
# logs one whole period with at least 2000 points, and never more than 16 points a held sample.
SETTLE = 2e-3
LEAST_POINTS = 2000
MOST_POINTS_PER_HOLD = 16

# one fixed mismatch sample of the OTA for the offset term
MISMATCH_SEED = 1

# the model's noise run and the band where its input-referred density is read
NOISE_SEED = 1
NOISE_RECORD = 1.0
NOISE_SEGMENT = 0.1
NOISE_BAND = (20.0, 200.0)

# the transistor run: the fit starts 1 ms in, after the reset, and holds half a period of the tone
# Half a period keeps the run to 6 ms. On one 11 ms run at tt it read 45.569 dB against 45.556 dB
# over the whole period, far inside the 1 dB that the agreement allows.
TRANSISTOR_FIT_START = 1e-3

# the tracked level of the demodulator run, per side, and the run's length
# The sequencer leaves its reset 31 us in, bank A's third read closes at 624.5 us with its levels
# settled, and the chopper bit's next rise at 630.75 us gives the period.
TRACK_SWING = 0.05
DEMOD_STOP = 650e-6

# lowest point of the .ac sweep, where the OTA's gain and the pseudo-resistor are read
SWEEP_START = 0.5

# plausible range of every parameter of the model
PLAUSIBLE = {
    "a_0": (1e3, 1e6),
    "c_in": (5e-12, 20e-12),
    "c_fb_hi": (30e-15, 1e-12),
    "c_fb_lo": (100e-15, 3e-12),
    "c_p_hi": (10e-15, 10e-12),
    "c_p_lo": (10e-15, 10e-12),
    "r_ps": (1e9, 1e18),
    "g_b": (1.0, 4.0),
    "k_rd": (0.8, 1.05),
    "g_follower": (0.5, 1.05),
    "f_lp": (100.0, 20e3),
    "v_n_hi": (10e-9, 1e-6),
    "v_n_lo": (10e-9, 2e-6),
    "v_os": (-20e-3, 20e-3),
}
PLAUSIBLE_GAIN_DB = (20.0, 60.0)

DEMOD_DECK = """Escalo model parameters: demodulator boost and read sharing, {sign} tracked level
.include {header}
.include {netlist}

* 10 us supply ramp from zero, so the drivers' non-overlap latches start from a defined state
vsupply vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n

* OTA in unity feedback for vcm and the followers' bias
xota onn0 onp0 onp0 onn0 onp0 onn0 vcm vbn ibias vdd 0 ota

* tracked levels vcm +- swing, swapped by the sequencer's chopper bit as the OTA output is for a DC input
etrackp trackp vcm d_chop 0 {{2*{swing}/{vdd}}}
vshiftp otap trackp dc {{-{swing}}}
etrackn trackn vcm d_chop 0 {{-2*{swing}/{vdd}}}
vshiftn otan trackn dc {swing}
routp otap onp 1meg
routn otan onn 1meg

* demodulator and buffers
xdemod onp onn dp dn trka trkab trkb trkbb rda rdab rdb rdbb bsta bstb vdd 0 demod
xbufp dp outp vbn vdd 0 buffer
xbufn dn outn vbn vdd 0 buffer
cloadp outp 0 10p
cloadn outn 0 10p

* sequencer in Icarus through d_cosim, and the switch drivers, as in the channel's top level
{sequencer}
.save v(dp) v(dn) v(xdemod.held_ap) v(xdemod.held_an) v(d_chop) v(trka) v(bsta) v(rda)

* KLU and a charge floor of 0.1 fC, as in the channel bench, for the driver cells' femtofarad
* nodes. At tt they left G_b unchanged and k_rd within 1e-4, at under half the CPU time.
.options klu chgtol=1e-13

.control
set num_threads=1
tran 1u {stop} uic
write model_demod_{sign}.raw v(dp) v(dn) v(xdemod.held_ap) v(xdemod.held_an) v(d_chop) v(trka) v(bsta) v(rda)
.endc
.end
"""

BRIDGE_MODELS = """.model seq_logic d_cosim simulation="ivlng" sim_args=["seq_cosim.vvp"] delay=1n
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3n t_fall=3n
"""

BLOCKS_DECK = """Escalo model parameters: front end, OTA and follower
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
ibias ibias 0 100n

* differential input through 10 kOhm per side
vmid mid 0 {half}
vdiff inps mid dc 0 ac 1
rinp inps inp 10k
rinn mid inn 10k

* chopper static in PH1, range set by the control script, bank A tracking
{tracking_channel}
* probes of the input capacitor and both feedback networks, held at a copy of vcm
ecopy vcmcopy 0 vcm 0 1
vcin_top cin_top vcmcopy dc 0 ac 1
vcin_bot cin_bot vcmcopy dc 0
xcin cin_top cin_bot 0 mim100
vhigh high 0 {vdd}
vlow low 0 0
vfbh_on fbh_on vcmcopy dc 0 ac 1
vfbh_sn fbh_sn vcmcopy dc 0
xfbh fbh_sn fbh_on high low vdd vdd vcmcopy vdd 0 feedback
vfbl_on fbl_on vcmcopy dc 0 ac 1
vfbl_sn fbl_sn vcmcopy dc 0
xfbl fbl_sn fbl_on low high vdd vdd vcmcopy vdd 0 feedback

* follower into 10 pF at the held level of the demodulator run
vbuf_in buf_in 0 dc {buffer_level} ac 1
xbuf buf_in buf_out vbn vdd 0 buffer
cbuf buf_out 0 10p

.control
set num_threads=1

* high range: a sweep, then the chopping frequency alone
ac dec 20 {first_freq} 100k
let ota_gain = (v(onp) - v(onn))/(v(snp) - v(snn))
let fbh_admittance = i(vfbh_sn)/(v(fbh_on) - v(fbh_sn))
let follower = v(buf_out)/v(buf_in)
write model_ac_sweep.raw ota_gain fbh_admittance follower
ac lin 1 {fchop} {fchop}
let vo = v(onp) - v(onn)
let vs = v(snp) - v(snn)
let vp = v(xfront.platep) - v(xfront.platen)
let cin_admittance = i(vcin_bot)/(v(cin_top) - v(cin_bot))
let fbh_admittance = i(vfbh_sn)/(v(fbh_on) - v(fbh_sn))
let fbl_admittance = i(vfbl_sn)/(v(fbl_on) - v(fbl_sn))
write model_ac_high.raw vo vs vp cin_admittance fbh_admittance fbl_admittance

* low range at the chopping frequency
alter vrng dc = 0
alter vrngb dc = {vdd}
ac lin 1 {fchop} {fchop}
let vo = v(onp) - v(onn)
let vs = v(snp) - v(snn)
let vp = v(xfront.platep) - v(xfront.platen)
write model_ac_low.raw vo vs vp
.endc
.end
"""

OFFSET_DECK = """Escalo model parameters: OTA offset of one mismatch sample
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
ibias ibias 0 100n

* unity feedback, as the reset leaves the OTA
xota onn onp onp onn onp onn vcm vbn ibias vdd 0 ota

.control
set num_threads=1
op
let vos = v(onp) - v(onn)
print vos
.endc
.end
"""

CHANNEL_DECK = """Escalo channel at 100 Hz, high range, for the model's agreement
.include {header}
.include {netlist}
.include {root}/ip/escalo.spice

* 10 us supply ramp from zero, so no node starts where a floating operating point left it
vdd vdd 0 pwl(0 0 10u {vdd})
ibias ibias 0 100n

* 1 mV peak differential at VDD/2 through 10 kOhm per side
vmid mid 0 {half}
btone tone 0 v = {half_amplitude}*sin(2*pi*{tone}*time)
einp inps mid tone 0 1
einn inns mid tone 0 -1
rinp inps inp 10k
rinn inns inn 10k

* 160 kHz clock with 5 ns edges, reset released after 60 us, high range, SETTLE low
vclk clk 0 pulse(0 {vdd} 12u 5n 5n 3.12u 6.25u)
vrstn rst_n 0 pwl(0 0 60u 0 60.005u {vdd})
vrange range 0 pwl(0 0 10u {vdd})
vsettle settle 0 0

xdut vdd 0 inp inn outp outn ibias clk rst_n range settle escalo
cloadp outp 0 10p
cloadn outn 0 10p

.save v(inp) v(inn) v(outp) v(outn)

* step control as in the channel bench
.options klu chgtol=1e-13

.control
set num_threads=1
tran 1u {stop} uic
write model_channel.raw v(inp) v(inn) v(outp) v(outn)
.endc
.end
"""


def fail(message):
    raise SystemExit(f"model: {message}")


def cpu_seconds():
    """CPU time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def plausible(name, value, low, high):
    if not (np.isfinite(value) and low <= value <= high):
        fail(f"{name} = {value:g} is outside its plausible range {low:g} to {high:g}")
    return value


def simulate(folder, name, text, what):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"model: ngspice on {what}", flush=True)
    return spice.run(deck, folder, what, "model")


def read_raw(folder, name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        fail(f"ngspice wrote no {name}")
    return rawfile.read(path)


def subckt_ports(netlist, name):
    """Port names of one subcircuit of a netlist, continuation lines joined."""
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            ports = fields[2:]
            for follow in lines[number + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return [port.lower() for port in ports]
    fail(f"{netlist} has no subcircuit {name}")


def sequencer(netlist):
    """Pin sources, switch drivers and the sequencer's bridges, from SEQUENCER_PINS and _PHASES."""
    pins = list(SEQUENCER_PINS)
    inputs = [f"{pin}_i" for pin in pins]
    bits = [f"d_{phase}" for phase in SEQUENCER_PHASES]
    ports = subckt_ports(netlist, "drivers")
    missing = [net for net in pins + inputs + bits + ["vdd", "vss"] if net not in ports]
    if missing:
        fail(f"the drivers have no port {', '.join(missing)}, so the sequencer's pins or phases differ")

    # d_cosim maps the first node of a list to the top bit of the vector
    logic_in = [f"seq_{pin}" for pin in pins]
    logic_out = [f"seq_{phase}" for phase in SEQUENCER_PHASES]
    lines = [f"v{pin} {pin} 0 {source}" for pin, source in SEQUENCER_PINS.items()]
    lines += ["xdrivers " + " ".join("0" if port == "vss" else port for port in ports) + " drivers",
              BRIDGE_MODELS.rstrip("\n"),
              f"aseq_in [{' '.join(inputs)}] [{' '.join(logic_in)}] seq_adc",
              f"aseq [{' '.join(logic_in[::-1])}] [{' '.join(logic_out[::-1])}] seq_logic",
              f"aseq_out [{' '.join(logic_out)}] [{' '.join(bits)}] seq_dac"]
    return "\n".join(lines)


def link_sequencer(folder):
    """Link the compiled sequencer into the run folder, where d_cosim loads it."""
    logic = os.path.join(ROOT, "build", "rtl", "seq_cosim.vvp")
    if not os.path.exists(logic):
        fail(f"{logic} is missing (make rtl)")
    link = os.path.join(folder, "seq_cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(logic, link)


def bank_a_cycle(plot, vdd):
    """Edges of bank A's last whole cycle: PH1's start, track end, read opening and read closing.

    The reset holds ph1 high with ph2 while it shuts the chopper, so PH1's start is read from the
    sequencer's chopper bit, a few gate delays ahead of ph1.
    """
    t = plot.scale

    def edges_of(node, rising):
        return edges.crossings(t, plot[f"v({node})"], vdd / 2, rising)

    starts = edges_of("d_chop", True)
    read_close = edges_of("rda", False)[-1]
    read_open = edges.last_before(edges_of("rda", True), read_close)
    track_end = edges.last_before(edges_of("trka", False), read_open)
    boost = edges.last_before(edges_of("bsta", True), read_open)
    start = edges.last_before(starts, track_end)
    if not track_end < boost < read_open:
        fail(f"bank A boosts at {boost:g} s, outside its hold from {track_end:g} to {read_open:g} s")

    # the sequencer divides the bench clock by 32
    period = edges.first_after(starts, start) - start
    if abs(period * FCHOP - 1) > 0.01:
        fail(f"the chopper bit rises {period:g} s apart, not {1 / FCHOP:g} s")
    return start, track_end, read_open, read_close


def demodulator(folder, env):
    """Boost G_b and read sharing k_rd, each a slope between runs at +swing and -swing, and the
    sequencer's track end and read delay as the run drove them."""
    vdd = float(env["SIGNOFF_VDD"])
    link_sequencer(folder)
    logic = sequencer(env["SIGNOFF_NETLIST"])

    # Each sign is its own ngspice run, because d_cosim loads the sequencer once a process.
    levels = {}
    cycles = {}
    for sign, swing in (("pos", TRACK_SWING), ("neg", -TRACK_SWING)):
        simulate(folder, f"model_demod_{sign}", DEMOD_DECK.format(
            header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], vdd=vdd, swing=swing, sign=sign,
            sequencer=logic, stop=f"{1e6 * DEMOD_STOP:g}u"), f"the demodulator at {1e3 * swing:+g} mV")
        plot = read_raw(folder, f"model_demod_{sign}.raw")
        t = plot.scale
        start, track_end, read_open, read_close = cycles[sign] = bank_a_cycle(plot, vdd)

        # levels half a clock before the track window ends, the read opens and the read closes
        def level(node, at):
            return np.interp(at, t, plot[f"v({node}p)"]), np.interp(at, t, plot[f"v({node}n)"])

        margin = CLOCK_PERIOD / 2
        levels[sign] = {"tracked": level("xdemod.held_a", track_end - margin),
                        "held": level("xdemod.held_a", read_open - margin),
                        "read": level("d", read_close - margin)}
        tracked, held, read = (np.subtract(*levels[sign][name]) for name in ("tracked", "held", "read"))
        print(f"model: tracked {1e3 * tracked:.3f} mV, held {1e3 * held:.3f} mV, read {1e3 * read:.3f} mV",
              flush=True)

    # both runs must see one sequencer timing
    if np.max(np.abs(np.subtract(cycles["pos"], cycles["neg"]))) > 10e-9:
        fail(f"the two demodulator runs disagree on bank A's edges: {cycles['pos']} and {cycles['neg']}")
    start, track_end, read_open, _ = cycles["pos"]
    timing = {"t_track_end": track_end - start, "t_read": read_open - track_end}

    def change(name):
        return np.subtract(*levels["pos"][name]) - np.subtract(*levels["neg"][name])

    if not change("tracked") > 0:
        fail("the tracked level does not follow the sign of the swing")
    boost = change("held") / change("tracked")
    sharing = change("read") / change("held")

    # common mode of the read level, where the follower works
    common = np.mean(levels["pos"]["read"])
    plausible("read common mode", common, 0.3, vdd)
    print(f"model: read level {common:.3f} V", flush=True)
    return boost, sharing, common, timing


def blocks(folder, env, buffer_level):
    """Front end, OTA and follower from .ac runs in both ranges."""
    vdd = float(env["SIGNOFF_VDD"])
    simulate(folder, "model_blocks", BLOCKS_DECK.format(
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], vdd=vdd, half=vdd / 2,
        tracking_channel=noise_bench.TRACKING_CHANNEL.format(vdd=vdd, rng=vdd, rngb=0), buffer_level=buffer_level,
        first_freq=SWEEP_START, fchop=FCHOP), "the front end, OTA and follower")
    sweep = read_raw(folder, "model_ac_sweep.raw")
    high = read_raw(folder, "model_ac_high.raw")
    low = read_raw(folder, "model_ac_low.raw")
    freq = sweep.scale
    for plot in (high, low):
        if len(plot) != 1 or abs(plot.scale[0] / FCHOP - 1) > 1e-9:
            fail(f"the .ac run at {FCHOP:g} Hz has {len(plot)} points from {plot.scale[0]:g} Hz")
    omega = 2 * np.pi * FCHOP

    # OTA DC gain, which must be flat at the sweep's lowest point
    gain = sweep["ota_gain"][0]
    if abs(np.angle(gain, deg=True)) > 2:
        fail(f"OTA gain is {np.angle(gain, deg=True):.2f} degrees at {freq[0]:g} Hz, not flat")
    values = {"a_0": abs(gain)}

    # capacitances at the chopping frequency, where the loop carries the signal
    values["c_in"] = high["cin_admittance"][0].imag / omega
    values["c_fb_hi"] = high["fbh_admittance"][0].imag / omega
    values["c_fb_lo"] = high["fbl_admittance"][0].imag / omega

    # pseudo-resistor, the conductance from output to summing node at the sweep's lowest point
    conductance = sweep["fbh_admittance"][0].real
    if not conductance > 0:
        fail(f"feedback conductance {conductance:g} S is not positive")
    values["r_ps"] = 1 / conductance

    # summing-node capacitance from the charge at the summing node:
    # C_in (vp - vs) = C_fb (vo + vs) + C_p vs + G (vo + vs) / (j omega)
    for name, plot, c_fb in (("c_p_hi", high, values["c_fb_hi"]), ("c_p_lo", low, values["c_fb_lo"])):
        vo, vs, vp = plot["vo"][0], plot["vs"][0], plot["vp"][0]
        rest = values["c_in"] * (vp - vs) - c_fb * (vo + vs) - conductance * (vo + vs) / (1j * omega)
        values[name] = (rest / vs).real

    # follower gain and its pole into 10 pF
    response = np.abs(sweep["follower"])
    values["g_follower"] = response[0]
    below = np.nonzero(response < response[0] / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        fail("the follower has no -3 dB point in the sweep")
    upper = below[0]
    values["f_lp"] = 10 ** np.interp(-10 * np.log10(2), 20 * np.log10(response[[upper, upper - 1]] / response[0]),
                                     np.log10(freq[[upper, upper - 1]]))
    return values


def offset(folder, env):
    """Differential output of the OTA in unity feedback, one fixed-seed mismatch sample."""
    with open(env["SIGNOFF_HEADER"]) as handle:
        lines = handle.read().splitlines()
    switched = [line for line in lines if line.replace(" ", "").lower() == ".parammc_mm_switch=0"]
    if len(switched) != 1:
        fail("the header has no single '.param MC_MM_SWITCH=0' line to turn on")
    header = []
    for line in lines:
        if line in switched:
            header.append(".param MC_MM_SWITCH=1")
        elif not line.lower().startswith(".option seed"):
            header.append(line)
    header.append(f".option seed={MISMATCH_SEED}")
    path = os.path.join(folder, "header_mismatch.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(header) + "\n")

    vdd = float(env["SIGNOFF_VDD"])
    log = simulate(folder, "model_offset", OFFSET_DECK.format(
        header=path, netlist=env["SIGNOFF_NETLIST"], vdd=vdd), f"the OTA offset, mismatch seed {MISMATCH_SEED}")
    values = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("vos =")]
    if len(values) != 1:
        fail("the OTA offset was not printed")
    return float(values[0])


def noise_densities(folder, env):
    """Input-referred noise estimate of both ranges, from the noise bench's own decks."""
    temp_c = float(env["SIGNOFF_TEMP"])
    cap = noise_bench.track_cap(folder, env)
    densities = {}
    for name, rng in (("hi", 1), ("lo", 0)):
        plot = noise_bench.run_range({"hi": "high", "lo": "low"}[name], rng, folder, env)
        densities[f"v_n_{name}"] = noise_bench.estimate(plot, temp_c, cap)[0]
    return densities


class Model:
    """The compiled model and its testbench."""

    def __init__(self, folder, parameters):
        self.folder = folder
        self.parameters = parameters
        self.binary = os.path.join(folder, "escalo_model.vvp")
        sources = [os.path.join(ROOT, "model", name) for name in ("escalo.sv", "tb_escalo.sv")]
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", self.binary] + sources,
                                capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(self.binary):
            fail(f"iverilog failed on the model: {(result.stdout + result.stderr).strip()[:500]}")

    def run(self, name, frequency, range_hi, amplitude, settle, window, points_per_hold, noise, seed=NOISE_SEED):
        """Log one window after settle (s); returns time, input and output."""
        step = 1 / (2 * FCHOP * points_per_hold)
        points = int(np.ceil(window / step - 1e-9)) + 1
        out = os.path.join(self.folder, f"{name}.txt")
        command = ["vvp", "-n", self.binary, f"+params={self.parameters}", f"+seed={seed}", f"+noise={noise}",
                   f"+amplitude={amplitude:.12g}", f"+frequency={frequency:.12g}", f"+range_hi={range_hi}",
                   f"+settle={settle:.12g}", f"+step={step:.12g}", f"+points={points}", f"+out={out}"]
        result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            fail(f"the model failed on {name}: {(result.stdout + result.stderr).strip()[-500:]}")
        data = np.loadtxt(out, ndmin=2)
        if data.shape != (points, 3) or not np.all(np.isfinite(data)):
            fail(f"the model wrote {data.shape[0]} of {points} rows to {out}")
        return data[:, 0], data[:, 1], data[:, 2]

    def gain(self, frequency, range_hi):
        """Gain (dB) and phase (degrees) of one tone over its last whole period, and the record.

        The sample delay and the follower's pole turn the output by more than 90 degrees near 2 kHz,
        so the magnitude comes from the two fits; sine.gain_db checks the sign where it is judged.
        """
        period = 1 / frequency
        settle = max(period, SETTLE)
        points_per_hold = int(np.clip(np.ceil(LEAST_POINTS * frequency / (2 * FCHOP)), 1, MOST_POINTS_PER_HOLD))
        name = f"model_{'hi' if range_hi else 'lo'}_{frequency:g}hz"
        t, vin, vout = self.run(name, frequency, range_hi, AMPLITUDE, settle, period, points_per_hold, 0)
        fit_in = sine.fit(t, vin, frequency, t[0], 1)
        fit_out = sine.fit(t, vout, frequency, t[0], 1)
        if not fit_in.amplitude > 0:
            fail(f"the model's input at {frequency:g} Hz has no tone")
        phase = np.degrees(np.angle(np.exp(1j * (fit_out.phase - fit_in.phase))))
        return 20 * np.log10(fit_out.amplitude / fit_in.amplitude), phase, (t, vin, vout)

    def noise_density(self, gain_db):
        """Input-referred density (V/rtHz) of the high range's output with zero input."""
        points_per_hold = 1
        t, _, vout = self.run("model_noise", GAIN_TONE, 1, 0.0, SETTLE, NOISE_RECORD, points_per_hold, 1)
        rate = 1 / (t[1] - t[0])
        length = int(round(NOISE_SEGMENT * rate))
        window = np.hanning(length)
        starts = range(0, len(vout) - length + 1, length // 2)
        spectra = [np.abs(np.fft.rfft((vout[s:s + length] - vout[s:s + length].mean()) * window)) ** 2
                   for s in starts]
        psd = 2 * np.mean(spectra, axis=0) / (rate * np.sum(window ** 2))
        freq = np.fft.rfftfreq(length, 1 / rate)
        band = (freq >= NOISE_BAND[0]) & (freq <= NOISE_BAND[1])
        return np.sqrt(psd[band].mean()) / 10 ** (gain_db / 20)


def transistor_gain(folder, env):
    """High-range gain of the whole channel at 100 Hz, over half a period after the reset."""
    vdd = float(env["SIGNOFF_VDD"])
    link_sequencer(folder)

    stop = TRANSISTOR_FIT_START + 0.5 / GAIN_TONE
    simulate(folder, "model_channel", CHANNEL_DECK.format(
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT, vdd=vdd, half=vdd / 2,
        half_amplitude=AMPLITUDE / 2, tone=GAIN_TONE, stop=f"{1e3 * stop:g}m"),
        f"the whole channel for {1e3 * stop:g} ms")
    plot = read_raw(folder, "model_channel.raw")
    vin = plot["v(inp)"] - plot["v(inn)"]
    vout = plot["v(outp)"] - plot["v(outn)"]
    return sine.gain_db_half_period(plot.scale, vin, vout, GAIN_TONE, TRANSISTOR_FIT_START)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-transistor", action="store_true",
                        help="print the model's high-range gain only, without the transistor run")
    options = parser.parse_args()
    env = os.environ
    folder = env.get("SIGNOFF_DIR", ".")
    print(f"model: corner {env.get('SIGNOFF_CORNER', '?')}, {env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C",
          flush=True)

    # block simulations
    start = cpu_seconds()
    boost, sharing, level, timing = demodulator(folder, env)
    values = blocks(folder, env, level)
    values["g_b"] = boost
    values["k_rd"] = sharing
    values["v_os"] = offset(folder, env)
    values.update(noise_densities(folder, env))
    for name, (low, high) in PLAUSIBLE.items():
        if name not in values:
            fail(f"{name} was not measured")
        plausible(name, values[name], low, high)
    if not values["c_fb_lo"] > values["c_fb_hi"]:
        fail("the low range's feedback capacitor is not the larger")
    blocks_cpu = cpu_seconds() - start
    print(f"model: block simulations took {blocks_cpu:.1f} CPU-s", flush=True)

    # parameter file
    timing = {"f_chop": FCHOP, **timing}
    path = os.path.join(folder, "model_parameters.txt")
    with open(path, "w") as handle:
        for name, value in {**timing, **values}.items():
            handle.write(f"{name} {value:.9e}\n")
            print(f"model: {name} {value:.6g}", flush=True)

    # model sweep in both ranges
    start = cpu_seconds()
    model = Model(folder, path)
    tones = [(1, GAIN_TONE)] if options.no_transistor else [(range_hi, frequency) for range_hi in (1, 0)
                                                              for frequency in TONES]
    print(f"model: {len(tones)} model runs", flush=True)
    gains = {}
    phases = {}
    records = {}
    for range_hi, frequency in tones:
        gains[range_hi, frequency], phases[range_hi, frequency], records[range_hi, frequency] = \
            model.gain(frequency, range_hi)
        plausible(f"model gain at {frequency:g} Hz", gains[range_hi, frequency], *PLAUSIBLE_GAIN_DB)

    # the judged gains, with their sign checked
    for key in set(tones) & {(1, GAIN_TONE), (0, GAIN_TONE), (1, FLAT_TONE)}:
        t, vin, vout = records[key]
        gains[key] = sine.gain_db(t, vin, vout, key[1], t[0], 1)

    if options.no_transistor:
        print(f"model: model runs took {cpu_seconds() - start:.1f} CPU-s", flush=True)
        print(f"gain_hi_db = {gains[1, GAIN_TONE]:.4g}")
        return

    # datasheet curve
    table = os.path.join(folder, "model_gain.csv")
    with open(table, "w") as handle:
        handle.write("frequency_hz,gain_hi_db,phase_hi_deg,gain_lo_db,phase_lo_deg\n")
        for frequency in TONES:
            handle.write(f"{frequency:g},{gains[1, frequency]:.6f},{phases[1, frequency]:.3f},"
                         f"{gains[0, frequency]:.6f},{phases[0, frequency]:.3f}\n")
    print(f"model: gain against frequency written to {table}", flush=True)

    # ripple of the mismatch sample's offset, and the noise term read back
    t, _, vout = records[1, GAIN_TONE]
    ripple = sine.ripple_peak(t, vout, GAIN_TONE, FCHOP, t[0], 1)
    density = model.noise_density(gains[1, GAIN_TONE])
    if not 0.75 < density / values["v_n_hi"] < 1.25:
        fail(f"the model's noise reads {1e9 * density:.1f} nV/rtHz against its {1e9 * values['v_n_hi']:.1f}")
    print(f"model: input-referred noise of the model {1e9 * density:.1f} nV/rtHz "
          f"from {1e9 * values['v_n_hi']:.1f} given", flush=True)
    model_cpu = cpu_seconds() - start
    print(f"model: model runs took {model_cpu:.1f} CPU-s", flush=True)

    # one transistor run
    start = cpu_seconds()
    transistor = plausible("transistor gain", transistor_gain(folder, env), *PLAUSIBLE_GAIN_DB)
    print(f"model: transistor gain {transistor:.3f} dB at 100 Hz, model {gains[1, GAIN_TONE]:.3f} dB", flush=True)
    print(f"model: transistor run took {cpu_seconds() - start:.1f} CPU-s", flush=True)

    print("model: figures from the real-number model, except the transistor gain")
    figures = {
        "flat_db": gains[1, FLAT_TONE] - gains[1, GAIN_TONE],
        "gain_hi_db": gains[1, GAIN_TONE],
        "gain_lo_db": gains[0, GAIN_TONE],
        "ripple_mv": 1e3 * ripple,
        "noise_nv": 1e9 * density,
        "transistor_gain_hi_db": transistor,
        "agree_db": abs(gains[1, GAIN_TONE] - transistor),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        fail(error)
