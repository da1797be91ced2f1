"""The model bench (a signoff command bench): the real-number model's parameters from block runs at the corner, the
model in Icarus, and the model against the macro on transistors at 500 kHz.

Runs, each at the corner of $SIGNOFF_HEADER:
  1. the prefilter alone: its resistance a side, its pole with the 100 ohm source, the capacitance that gives;
  2. the integrators stepped inside the macro, so that each has its real neighbours, clocks and loads: a staircase
     of differential input levels through 100 ohm a side, each integrator's output and summing node read at the
     end of its phases. Each integrator's charge equation over its transfers gives its capacitor ratios; each
     OTA's summing node against its output gives its gain and compression; the tails of the largest transfers
     give each OTA's settling time constant;
  3. .noise of integ1 frozen in its transfer phase (an estimate), which scales the OTA terms of the noise budget;
  4. the model in Icarus: three small tones (gain at 100 kHz and 500 kHz, attenuation at 2 MHz), the 500 kHz tone
     with the transistor run's own timing, and a long 1 Vpp 100 kHz record with noise for the SNDR;
  5. the macro on transistors with a 0.1 V peak differential 500 kHz tone, read by the ADC model on smp.
Figures: gain_err_500k_db (model minus schematic), sndr_db (model, noise an estimate from .noise), the model's
own gains, and every parameter it found (schematic); cpu_*_s is the CPU time of each part.
"""

import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import numpy as np                                                       # noqa: E402

from measure import MeasureError                                         # noqa: E402
from measure.model import (charge_fit, gain_error_db, gain_fit, hd3_db, sndr_db, tau_fit,   # noqa: E402
                           worst)
from measure.spectrum import gain_db, thd_db                             # noqa: E402
from measure.traces import (ADC_NODES, adc_record, crossings, read_printed, read_wrdata,    # noqa: E402
                            sample_at)
from measure.trim import integrated_noise                                # noqa: E402
from model.ladder import mapping, mim_capacitance                        # noqa: E402
from model import noise_budget, params                                   # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FS = 10e6
RATIOS = mapping(FS, 500e3)

PREFILTER_DECK = """* model bench, run 1: the prefilter's resistance a side and its pole with the 100 ohm source
.include {header}
.include {netlist}
vip ip 0 dc 0.9 ac 0.5
vin in 0 dc 0.9 ac -0.5
rsp ip inp 100
rsn in inn 100
xpf inp inn outp outn 0 prefilter
vra ra 0 {{vdd*0.95/1.8}}
vrb rb 0 {{vdd*0.85/1.8}}
xpr ra rb rb ra 0 prefilter
.control
set num_threads=1
op
let r_ohm = 2 * (v(ra) - v(rb)) / (-i(vra))
print r_ohm > prefilter_r.txt
ac dec 200 100k 20meg
let h = mag(v(outp) - v(outn))
meas ac pole_hz when h=0.707106781 fall=1
print pole_hz > prefilter_pole.txt
.endc
.end
"""

# The staircase: differential input levels (V) from each time (s). The steps come every 0.8 us, faster than the
# filter's ringing (2.3 us), so that V1, V2 and V3 move apart and each branch's ratio can be told from the others;
# the last level is zero. en rises at 50 ns; the bias and the OTAs are up about 1.3 us later
# at the typical corner (the first transfers after 1.2 us were still slewing there), so the fits start at 1.9 us.
STAIRCASE = [(0.0, 0.0), (2.0e-6, 0.5), (2.8e-6, -0.5), (3.6e-6, 0.2), (4.4e-6, -0.35), (5.2e-6, 0.45),
             (6.0e-6, 0.0)]
STEPS_STOP = 7.0e-6
# The staircase run takes steps of at most 1 ns: at ff_cold a settling tail lasts about 5 ns, and the 5 ns steps of
# the flat stretches left fewer than four points in it.
STEPS_EN_AT = 0.05e-6
FIT_FROM = 1.9e-6
# integ2's values are read 5 ns before ph1e falls: smp falls 1.2 to 2.4 ns before ph1e, and the ADC's sampling
# switch then kicks V3, which C9 carries onto integ2's summing node until ph1e opens
INTEG2_READ = 5e-9
STEP_NODES = ["v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)", "v(outp)", "v(outn)",
              "v(xdut.sump1)", "v(xdut.sumn1)", "v(xdut.s2p)", "v(xdut.s2n)", "v(xdut.s3p)", "v(xdut.s3n)",
              "v(xdut.pfp)", "v(xdut.pfn)", "v(xdut.ph1e)", "v(xdut.ph2e)", "v(clk)", "v(smp)"]

MACRO_DECK = """* model bench, run {run}: {title}
.include {header}
.include {netlist}
.param fclk=10e6 duty=0.5 en_at={en_at}
.param cal_v=0 swap_v=0 cmpclk_v=0
.param t5_v={{vdd}} t4_v=0 t3_v=0 t2_v=0 t1_v=0 t0_v=0
.include {root}/benches/harness.inc
.include {root}/benches/pins.inc
vip ip_src 0 {source_p}
rip ip_src inp 100
vin in_src 0 {source_n}
rin in_src inn 100
.save {saved}
.control
set num_threads=1
tran 5n {stop} 0 {tmax}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {saved}
.endc
.end
"""

# The 500 kHz tone: 0.1 V peak differential, as the response bench, from t = 0; the record is the last 40 samples
# (two periods of the tone) before 8.1 us, when the start-up has rung out to well under 0.01 dB. The model reads
# the same 40 instants after the same start, so that what is left of the start-up is alike in both.
TONE_HZ, TONE_PEAK = 500e3, 0.1
TONE_STOP, TONE_COUNT = 8.1e-6, 40
TONE_NODES = ADC_NODES + ["v(smp)", "v(outp)", "v(outn)"]

NOISE_DECK = """* model bench, run 3: .noise of integ1 frozen in its transfer phase (CLK held low), an estimate of the noise
* that its transfer leaves on V1; DC bleeds and latch pull-ups as in the loop bench, every bleed noiseless
.include {header}
.include {netlist}
.options sparse
.param clk_lo=0 clk_hi=0 hold_from=1 hold_to=1
.param vin_a=0 vin_b=0 t_ab=1 t_ba=1 t_ab2=1 t_ba2=1
.include {root}/benches/integ_harness.inc
rjp g1p s1p 1m
rjn g1n s1n 1m
rj2p g2p s2p 1m
rj2n g2n s2n 1m
rb1p s1p v1n 10g noisy=0
rb1n s1n v1p 10g noisy=0
rc1p s1p vcmi 100meg noisy=0
rc1n s1n vcmi 100meg noisy=0
rb2p s2p v2n 10g noisy=0
rb2n s2n v2p 10g noisy=0
rc2p s2p vcmi 100meg noisy=0
rc2n s2n vcmi 100meg noisy=0
bcm1 cmt1 0 v = v(vref) + (v(v1p) + v(v1n))/2 - v(vcm)
rcm1 cmt1 xi1.cmc 10meg noisy=0
bcm2 cmt2 0 v = v(vref) + (v(v2p) + v(v2n))/2 - v(vcm)
rcm2 cmt2 xi2.cmc 10meg noisy=0
rqm xclk.m vdd 2k noisy=0
rqs2 xclk.s2 vdd 2k noisy=0
rqs1 xclk.s1 vdd 2k noisy=0
* .noise needs an input source with an AC value; this one drives nothing, so only the output noise is read
vnz nz 0 dc 0 ac 1
rnz nz 0 1k noisy=0
.control
set num_threads=1
op
print v(ph2e) v(ph1e) v(v1p) v(v1n) > noise_op.txt
noise v(v1p, v1n) vnz dec 20 1k 10g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
.endc
.end
"""
NOISE_BAND = (1e3, 10e9)

MODEL_SOURCES = [os.path.join(ROOT, "tb", "korund_model_tb.sv"), os.path.join(ROOT, "model", "korund_ladder_model.sv")]


class Clock:
    """CPU time of the child processes of each part."""

    def __init__(self):
        self.parts = {}

    def add(self, part, seconds):
        self.parts[part] = self.parts.get(part, 0.0) + seconds


def run(folder, command, log, clock, part):
    """Run a command in folder, its output to log; its CPU time goes to part. Non-zero exit raises."""
    with open(os.path.join(folder, log), "w") as stream:
        process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    clock.add(part, usage.ru_utime + usage.ru_stime)
    with open(os.path.join(folder, log)) as stream:
        text = stream.read()
    return process.returncode, text


def ngspice_start(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        stream.write(text)
    stream = open(path + ".log", "w")
    return subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=stream, stderr=subprocess.STDOUT), stream


def ngspice_wait(folder, name, started, clock, part):
    process, stream = started
    _, status, usage = os.wait4(process.pid, 0)
    stream.close()
    clock.add(part, usage.ru_utime + usage.ru_stime)
    code = os.waitstatus_to_exitcode(status)
    with open(os.path.join(folder, name) + ".log") as log:
        text = log.read()
    bad = [line for line in text.split("\n") if re.search(r"^\s*(Error|ERROR)\b|error:|Timestep too small|aborted", line)]
    if code != 0 or bad:
        raise MeasureError(f"ngspice failed on {name}: {(bad or [f'exit code {code}'])[0]}")


def ngspice(folder, name, text, clock, part):
    ngspice_wait(folder, name, ngspice_start(folder, name, text), clock, part)


def pwl(points, side):
    """PWL of one input (vcm + side x level / 2) through the staircase, 1 ns edges."""
    words = []
    for index, (start, level) in enumerate(points):
        value = 0.9 + side * level / 2
        if index:
            words.append(f"{start + 1e-9:.6g} {value:.6g}")
        else:
            words.append(f"0 {value:.6g}")
        if index + 1 < len(points):
            words.append(f"{points[index + 1][0]:.6g} {value:.6g}")
    return "pwl(" + " ".join(words) + ")"


# ---- run 1: prefilter ---------------------------------------------------------------------------------------

def prefilter(folder, header, netlist, clock):
    ngspice(folder, "prefilter.sp", PREFILTER_DECK.format(header=header, netlist=netlist), clock, "blocks")
    r = read_printed(os.path.join(folder, "prefilter_r.txt"), ["r_ohm"])["r_ohm"]
    pole = read_printed(os.path.join(folder, "prefilter_pole.txt"), ["pole_hz"])["pole_hz"]
    if not (500 < r < 2000 and 1e6 < pole < 10e6):
        raise MeasureError(f"prefilter R {r:.4g} ohm and pole {pole:.4g} Hz are not a working prefilter")
    return r, 1.0 / (2 * np.pi * 2 * (r + 100.0) * pole)


# ---- run 2: the integrators' steps ----------------------------------------------------------------------------

def phase_ends(t, phase, start, before=1e-9):
    """Instants `before` each fall of an early phase after start: the ends of that phase's transfers."""
    falls = crossings(t, phase, 0.5 * phase.max(), rising=False)
    falls = falls[(falls > start) & (falls - before < t[-1])]
    if falls.size < 20:
        raise MeasureError(f"only {falls.size} ends of a phase after {start:.3g} s: the clock generator did not run")
    return falls - before


def step_figures(path):
    """Ratios, gains, compression and time constants of the three integrators from the staircase run."""
    data = read_wrdata(path, STEP_NODES)
    t = data["scale"]
    diff = lambda p, n: data[p] - data[n]
    v1, v2, v3 = diff("v(xdut.v1p)", "v(xdut.v1n)"), diff("v(xdut.v2p)", "v(xdut.v2n)"), diff("v(outp)", "v(outn)")
    s1, s2, s3 = diff("v(xdut.sump1)", "v(xdut.sumn1)"), diff("v(xdut.s2p)", "v(xdut.s2n)"), diff("v(xdut.s3p)", "v(xdut.s3n)")
    # integ1's input: the prefilter's outputs cross into it
    u = -diff("v(xdut.pfp)", "v(xdut.pfn)")
    at = lambda x, times: sample_at(t, x, times)
    end2 = phase_ends(t, data["v(xdut.ph2e)"], FIT_FROM)          # transfers of integ1 and integ3
    samples = phase_ends(t, data["v(xdut.ph1e)"], FIT_FROM)       # C4's samples
    end1 = samples + 1e-9 - INTEG2_READ                            # transfers of integ2
    found = {}

    # integ1: y = (V1 + s1) - (V1 + s1)old = a4 (u - s1) - a5 (V1 + s1) - a6 (V2 + s1)
    sample_u = at(u, samples)
    pairs = [(k, np.searchsorted(samples, e) - 1) for k, e in enumerate(end2)]
    pairs = [(k, j) for k, j in pairs if k > 0 and j >= 0]
    k2 = np.array([k for k, _ in pairs])
    j1 = np.array([j for _, j in pairs])
    q1 = at(v1 + s1, end2)
    x1, x2, sn = at(v1, end2), at(v2, end2), at(s1, end2)
    coefficients, charge1 = charge_fit(q1[k2] - q1[k2 - 1], [sample_u[j1] - sn[k2], -(x1[k2] + sn[k2]), -(x2[k2] + sn[k2])])
    a5, a6 = coefficients[1], coefficients[2]
    for key, value in zip(("c4_c7", "c5_c7", "c6_c7"), coefficients):
        found[f"{key}_err_pct"] = 100 * (value / RATIOS[key] - 1)
    found["ota1_a0"], found["ota1_k3_per_v2"] = gain_fit(x1, sn)

    # integ2: y = b8 (V1 - s2) + b9 (V3 - s2), V1 and V3 held through ph1
    q2 = at(v2 + s2, end1)
    y1, y3, sn2 = at(v1, end1), at(v3, end1), at(s2, end1)
    coefficients, charge2 = charge_fit(q2[1:] - q2[:-1], [y1[1:] - sn2[1:], y3[1:] - sn2[1:]])
    b8, b9 = coefficients
    for key, value in zip(("c8_c10", "c9_c10"), coefficients):
        found[f"{key}_err_pct"] = 100 * (value / RATIOS[key] - 1)
    found["ota2_a0"], found["ota2_k3_per_v2"] = gain_fit(at(v2, end1), sn2)

    # integ3: y = -a11 (V2 + s3) - a12 (V3 + s3)
    q3 = at(v3 + s3, end2)
    z2, z3, sn3 = at(v2, end2), at(v3, end2), at(s3, end2)
    coefficients, charge3 = charge_fit(q3[1:] - q3[:-1], [-(z2[1:] + sn3[1:]), -(z3[1:] + sn3[1:])])
    a11, a12 = coefficients
    for key, value in zip(("c11_c13", "c12_c13"), coefficients):
        found[f"{key}_err_pct"] = 100 * (value / RATIOS[key] - 1)
    found["ota3_a0"], found["ota3_k3_per_v2"] = gain_fit(z3, sn3)

    # settling: the four largest transfers of each OTA, from its early phase's rise to its fall
    for name, trace, phase, read in (("ota1", v1, "v(xdut.ph2e)", 1e-9), ("ota2", v2, "v(xdut.ph1e)", INTEG2_READ),
                                     ("ota3", v3, "v(xdut.ph2e)", 1e-9)):
        level = 0.5 * data[phase].max()
        rises = crossings(t, data[phase], level, rising=True)
        falls = crossings(t, data[phase], level, rising=False)
        windows = [(r, falls[falls > r][0]) for r in rises if r > FIT_FROM and np.any(falls > r)]
        steps = [abs(np.interp(b, t, trace) - np.interp(a, t, trace)) for a, b in windows]
        largest = [windows[i] for i in np.argsort(steps)[-4:]]
        found[f"{name}_tau_ns"] = 1e9 * worst([tau_fit(t, trace, a, b - read) for a, b in largest], "time constant")
        if name == "ota1":
            found["window_ns"] = 1e9 * float(np.median([b - a for a, b in windows]))

    # smp against CLK, and the output offset at zero input
    clk_level = 0.5 * data["v(clk)"].max()
    clk_rise = crossings(t, data["v(clk)"], clk_level, True)
    clk_fall = crossings(t, data["v(clk)"], clk_level, False)
    smp_rise = crossings(t, data["v(smp)"], clk_level, True)
    smp_fall = crossings(t, data["v(smp)"], clk_level, False)
    delay = lambda edges, clocks: float(np.median([e - clocks[clocks <= e][-1] for e in edges if e > FIT_FROM]))
    found["smp_rise_ns"] = 1e9 * delay(smp_rise, clk_rise)
    found["smp_fall_ns"] = 1e9 * delay(smp_fall, clk_fall)
    # output offset: the DC solution of the three charge equations with the charge each leaves a period (their
    # fitted constants) and no input; a zero-input stretch would need 4 us more for the ringing to die out
    dc = np.array([[-a5, -a6, 0.0], [b8, 0.0, b9], [0.0, -a11, -a12]])
    found["vos_out_mv"] = 1e3 * float(np.linalg.solve(dc, [-charge1, -charge2, -charge3])[2])
    return found


# ---- run 3: .noise ------------------------------------------------------------------------------------------

def noise_v1_uv2(folder, header, netlist, clock):
    ngspice(folder, "noise.sp", NOISE_DECK.format(header=header, netlist=netlist, root=ROOT), clock, "blocks")
    op = read_printed(os.path.join(folder, "noise_op.txt"), ["v(ph2e)", "v(ph1e)"])
    if not (op["v(ph2e)"] > 1.0 and op["v(ph1e)"] < 0.3):
        raise MeasureError("the frozen operating point is not integ1's transfer phase (ph2e high, ph1e low)")
    data = read_wrdata(os.path.join(folder, "noise.dat"), ["onoise_spectrum"])
    freq, density = data["scale"], data["onoise_spectrum"]
    keep = freq >= NOISE_BAND[0]
    return 1e12 * integrated_noise(freq[keep], density[keep], NOISE_BAND[1]) ** 2


# ---- run 4: the model in Icarus -----------------------------------------------------------------------------

def model_build(folder, clock):
    program = os.path.join(folder, "model_tb.vvp")
    code, text = run(folder, ["iverilog", "-g2012", "-o", program] + MODEL_SOURCES, "iverilog.log", clock, "model")
    if code != 0:
        raise MeasureError(f"the model does not compile: {text.strip()[-300:]}")
    return program


def model_record(folder, program, params_path, name, args, clock, seed=1):
    out = os.path.join(folder, f"{name}.dat")
    code, text = run(folder, ["vvp", "-n", program, f"+model_params={params_path}", f"+model_seed={seed}",
                              f"+out={out}"] + args, f"{name}.log", clock, "model")
    if code != 0 or "samples in" not in text:
        raise MeasureError(f"the model's run {name} failed: {text.strip()[-300:]}")
    data = np.loadtxt(out, skiprows=1, ndmin=2)
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"the model's record {name} is garbled")
    return data[:, 1]


def model_figures(folder, params_path, clock):
    program = model_build(folder, clock)
    tones = ["+f1=100e3", "+a1=0.1", "+f2=500e3", "+a2=0.1", "+f3=2e6", "+a3=0.1"]
    x = model_record(folder, program, params_path, "model_gains", tones + ["+settle=400", "+count=1000", "+quiet"], clock)
    found = {"model_gain_100k_db": gain_db(x, FS, 100e3, 0.1), "model_gain_500k_db": gain_db(x, FS, 500e3, 0.1),
             "model_gain_2m_db": gain_db(x, FS, 2e6, 0.1)}
    found["model_atten_2m_db"] = found["model_gain_100k_db"] - found["model_gain_2m_db"]
    # the clock falls at 50 ns and every 100 ns after; the transistor run's last sample is the last fall that
    # the ADC model reads (6 ns later) before the run ends
    last = int(np.floor((TONE_STOP - 6e-9 - 50e-9) * FS))
    settle = last + 1 - TONE_COUNT
    short = model_record(folder, program, params_path, "model_tone",
                         [f"+f1={TONE_HZ}", f"+a1={TONE_PEAK}", "+clk_start_high", f"+settle={settle}",
                          f"+count={TONE_COUNT}", "+quiet"], clock)
    x = model_record(folder, program, params_path, "model_sndr",
                     ["+f1=100e3", "+a1=0.5", "+settle=400", "+count=8000", "+step_ns=2"], clock)
    found["sndr_db"] = sndr_db(x, FS, 100e3, band=500e3)
    found["sndr_full_db"] = sndr_db(x, FS, 100e3)
    found["model_thd_db"] = thd_db(x, FS, 100e3)
    return found, short


# ---- the whole -----------------------------------------------------------------------------------------------

def model_bench(folder, header, netlist):
    folder = os.path.abspath(folder)
    clock = Clock()
    figures = {}

    # macro runs
    steps_deck = MACRO_DECK.format(run=2, title="the integrators stepped inside the macro", header=header,
                                   netlist=netlist, root=ROOT, source_p=pwl(STAIRCASE, 1), source_n=pwl(STAIRCASE, -1),
                                   saved=" ".join(STEP_NODES), stop=f"{STEPS_STOP:.6g}", name="steps", tmax="1n",
                                   en_at=f"{STEPS_EN_AT:.6g}")
    tone_deck = MACRO_DECK.format(run=5, title="the macro on transistors, 500 kHz tone", header=header, netlist=netlist,
                                  root=ROOT, source_p=f"sin(0.9 {TONE_PEAK / 2} {TONE_HZ:g} 0 0 0)",
                                  source_n=f"sin(0.9 {-TONE_PEAK / 2} {TONE_HZ:g} 0 0 0)",
                                  saved=" ".join(TONE_NODES), stop=f"{TONE_STOP:.6g}", name="tone", tmax="5n",
                                  en_at="0.2u")
    r, c = prefilter(folder, header, netlist, clock)
    v1_noise = noise_v1_uv2(folder, header, netlist, clock)
    ngspice(folder, "steps.sp", steps_deck, clock, "steps")
    ngspice(folder, "tone.sp", tone_deck, clock, "transistor")
    figures.update(step_figures(os.path.join(folder, "steps.dat")))

    # parameters: the fits, the prefilter, C4 at this corner's MIM, the noise budget with the .noise check
    caps = noise_budget.capacitors(os.path.join(ROOT, "cells"))
    # both MIM halves of the prefilter lie across its outputs, so the drawn C across is their sum
    drawn_c = sum(mim_capacitance(os.path.join(ROOT, "cells", "prefilter.spice")).values())
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    budget = noise_budget.budget(caps, temp, noise_v1_uv2=v1_noise)
    values = dict(params.NOMINAL)
    values.update({name: figures[name] for name in figures if name in values})
    values.update(prefilter_r_ohm=r, prefilter_c_pf=1e12 * c, source_r_ohm=100.0,
                  c4_pf=1e12 * caps["integ1"]["xc4a"] * c / drawn_c,
                  noise1_uv=budget["per_period_uv"]["integ1"], noise2_uv=budget["per_period_uv"]["integ2"],
                  noise3_uv=budget["per_period_uv"]["integ3"], noise_out_uv=budget["hold_out_period_uv"])
    params_path = os.path.join(folder, "korund_ladder.params")
    corner = os.environ.get("SIGNOFF_CORNER", "hand run")
    params.write(params_path, values, f"real-number model parameters at {corner}, from benches/model_run.py\n"
                 "noise: an estimate from .noise; lsb and the comparator: design values (the trim bench sets its own)")
    figures.update(prefilter_r_ohm=r, prefilter_c_pf=1e12 * c, noise_v1_uv=np.sqrt(v1_noise),
                   noise_check_ratio=budget["noise_check_ratio"], noise_out_budget_uv=budget["total_uv"],
                   sndr_budget_db=budget["sndr_db"])
    for k in (1, 2, 3):
        figures[f"ota{k}_hd3_db"] = hd3_db(figures[f"ota{k}_a0"], figures[f"ota{k}_k3_per_v2"], 0.25)
        figures[f"noise{k}_uv"] = values[f"noise{k}_uv"]

    # the model, and the transistors' 500 kHz tone read as the response bench reads it
    model, short = model_figures(folder, params_path, clock)
    figures.update(model)
    data = read_wrdata(os.path.join(folder, "tone.dat"), TONE_NODES)
    _, transistor = adc_record(data, TONE_COUNT)
    figures["gain_500k_db"] = gain_db(transistor, FS, TONE_HZ, TONE_PEAK)
    figures["model_gain_500k_short_db"] = gain_db(short, FS, TONE_HZ, TONE_PEAK)
    figures["gain_err_500k_db"] = gain_error_db(short, transistor, FS, TONE_HZ, TONE_PEAK)
    for part, seconds in clock.parts.items():
        figures[f"cpu_{part}_s"] = seconds
    return figures


def main():
    folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    started = time.time()
    figures = model_bench(folder, header, netlist)
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
