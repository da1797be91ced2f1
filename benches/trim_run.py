"""Trim bench, one mismatch sample of the production offset trim, searched on the model from transistor runs."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError                                         # noqa: E402
from measure.traces import ADC_NODES, adc_samples, read_wrdata         # noqa: E402
from measure.trim import decisions, integrated_noise, model_trim, threshold, window_levels   # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROGRAM = os.path.join(ROOT, "build", "rtl", "trim_model_tb.vvp")
SAVED = ADC_NODES + ["v(smp)"]

# The comparator integrates for about 1 ns after the strobe rises (its tail falls over that time), so its input
# noise is taken over the noise bandwidth of a 1 ns integrator, 1 / (2 x 1 ns).
NOISE_STOP = 0.5e9

# Read windows of 0.5 us (five ADC samples), each change at the end of the window before it. The start-up rings out
# with the filter's own modes (a 2.3 us period under a 0.63 us envelope), later at the ss corners than at tt, so the
# first window waits until 4.8 us. The second window starts 1.0 us after cal rises, where the filter's step response
# averages to its final value. The third starts 1.1 us after the code step and still holds about 3 % of its
# overshoot, so lsb_mv reads 0.03 to 0.05 mV high, alike in every sample. From the second window on the comparator
# strobes every period behind its swap gates, as during a trim, so that its kick is in the levels.
WINDOWS = {"v32": (4.8e-6, 5.3e-6), "v32_cal": (6.3e-6, 6.8e-6), "v33_cal": (7.9e-6, 8.4e-6)}
CAL_AT = WINDOWS["v32"][1]
CODE_AT = WINDOWS["v32_cal"][1]

# The print step of 5 ns is also ngspice's largest time step. The macro's time steps are then set by its clock
# edges alone. A 0.5 ns step doubled the run's CPU time and moved every level alike by less than 0.03 mV.
TOP_DECK = """* trim bench, run 1: the macro at code 32 (cal low, then high) and code 33 (cal high)
.include {header}
.include {netlist}
{corner}
.param fclk=10e6 duty=0.5 en_at=0.2u
.include {root}/benches/harness.inc
rip vcm_src inp 100
rin vcm_src inn 100
vcal cal_src 0 pwl(0 0 {cal_at} 0 {cal_edge} {{vdd}})
rcal cal_src cal 200
vswap swap_src 0 0
rswap swap_src swap 200
vcmpclk cmpclk_src 0 pwl(0 0 {cal_at} 0 {cal_edge} {{vdd}})
rcmpclk cmpclk_src cmp_clk 200
{code}
.save {saved}
.control
set num_threads=1
tran 5n {stop}
set wr_singlescale
set wr_vecnames
wrdata top.dat {saved}
.endc
.end
"""

CMP_DECK = """* trim bench, run 2: the comparator's thresholds behind its swap gates, straight then crossed, each from a ramp of
* the outputs' stand-in (through 50 ohm a side) that rises one step a strobe
.include {header}
.include {netlist}
{corner}
.include {root}/cells/korund_ladder.spice
vdd vdd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} 0 1n 1n 49n 100n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 0.05u 0 0.051u {{vdd}})
ren en_src en 200
xclk clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb smp vdd 0 clkgen
csmp smp 0 0.3p
vcal cal_src 0 {{vdd}}
rcal cal_src cal 200
vswap swap_src 0 pwl(0 0 {swap_at} 0 {swap_edge} {{vdd}})
rswap swap_src swap 200
vcmpclk cmpclk_src 0 {{vdd}}
rcmpclk cmpclk_src cmp_clk 200
vcm c 0 0.9
vrp rp c pwl({ramp})
vrn c rn pwl({ramp})
rop rp outp 50
ron rn outn 50
* the swap gates and the strobe gate as in the macro
xiswap swap swapb vdd 0 korund_inv
xist cal swapb sstb vdd 0 korund_nand2
xist2 sstb sst vdd 0 korund_inv
xisx cal swap ssxb vdd 0 korund_nand2
xisx2 ssxb ssx vdd 0 korund_inv
xsw_pp outp cmpp sst sstb vdd 0 tgate
xsw_nn outn cmpn sst sstb vdd 0 tgate
xsw_pn outp cmpn ssx ssxb vdd 0 tgate
xsw_np outn cmpp ssx ssxb vdd 0 tgate
xicc ph1 cmp_clk cclkb vdd 0 korund_nand2
xicc2 cclkb cclk vdd 0 korund_inv
xcmp cmpp cmpn cclk cmp_out cmp_outb vdd 0 comparator
ccmp cmp_out 0 5f
.save v(cmp_out) v(outp) v(outn) v(cclk)
.control
set num_threads=1
tran 1n {stop} 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(cmp_out) v(outp) v(outn) v(cclk)
.endc
.end
"""

# Comparator thresholds: a coarse ramp over +/-15 mV (4.5 sigma of the comparator's offset) at 1 mV a strobe, then
# a fine one over +/-0.6 mV about each coarse threshold at 0.05 mV a strobe, so the threshold is known to 0.025 mV.
COARSE = (-15e-3, 15e-3, 30)
FINE_SPAN, FINE_STEPS = 0.6e-3, 24
RAMP_START = 0.2e-6

NOISE_DECK = """* trim bench, run 3: input noise of the comparator in its integrating phase (.noise, an estimate)
* The strobe is held high and the pair's drains are held near mid-swing by noiseless 10 kohm loads, the state the
* pair integrates in before the latch regenerates; the input comes through the swap gate, whose noise counts.
.include {header}
.include {netlist}
{corner}
.options sparse
vdd vdd 0 {{vdd}}
vclk clk 0 {{vdd}}
vcm c 0 0.9
vin inp c dc 0 ac 1
xsp inp cmpp vdd 0 vdd 0 tgate
xsn c cmpn vdd 0 vdd 0 tgate
xcmp cmpp cmpn clk outp outn vdd 0 comparator
vhold hold 0 {{vdd - 0.6}}
rhp xcmp.xp hold 10k noisy=0
rhn xcmp.xn hold 10k noisy=0
.control
set num_threads=1
noise v(xcmp.xp, xcmp.xn) vin dec 20 1e3 1e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
"""


def code_sources(segments):
    """t5..t0 sources through 200 ohm for a list of (start time, code), the first at 0."""
    lines = []
    for bit in range(5, -1, -1):
        points = []
        for index, (start, code) in enumerate(segments):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            if index:
                points.append(f"{start + 1e-9:.6g} {level}")
            else:
                points.append(f"0 {level}")
            if index + 1 < len(segments):
                points.append(f"{segments[index + 1][0]:.6g} {level}")
        lines.append(f"vt{bit} t{bit}_src 0 pwl({' '.join(points)})")
        lines.append(f"rt{bit} t{bit}_src t{bit} 200")
    return "\n".join(lines)


def ngspice(folder, name, text):
    folder = os.path.abspath(folder)
    path = os.path.join(folder, name)
    with open(path, "w") as stream:
        stream.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(path + ".log", "w") as stream:
        stream.write(log)
    bad = [line for line in log.split("\n") if re.search(r"^\s*(Error|ERROR)\b|error:|Timestep too small|aborted", line)]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {name}: {(bad or [f'exit code {done.returncode}'])[0]}")


def macro_levels(path, windows):
    data = read_wrdata(path, SAVED)
    return window_levels(*adc_samples(data), windows)


def ramp_plan(ranges):
    """(PWL text of one side, [(start, stop) of each ramp]) for ramps [(low, high, strobes)], differential volts.

    Each ramp rises one step a 100 ns strobe period from RAMP_START, and the next starts 0.2 us after it ends."""
    points, spans, start = [f"0 {ranges[0][0] / 2:.6g}"], [], RAMP_START
    for low, high, strobes in ranges:
        stop = start + strobes * 100e-9
        points += [f"{start:.6g} {low / 2:.6g}", f"{stop:.6g} {high / 2:.6g}"]
        spans.append((start, stop))
        start = stop + 0.2e-6
    return " ".join(points), spans


def comparator_run(folder, header, netlist, corner, name, ranges):
    """[(vin, high) of each ramp] from one run of the comparator behind its gates: straight, then crossed."""
    ramp, spans = ramp_plan(ranges)
    swap_at = spans[0][1] + 0.1e-6
    ngspice(folder, f"{name}.sp", CMP_DECK.format(header=header, netlist=netlist, root=ROOT, corner=corner, name=name,
                                                   ramp=ramp, swap_at=f"{swap_at:.6g}", swap_edge=f"{swap_at + 1e-9:.6g}",
                                                   stop=f"{spans[-1][1]:.6g}"))
    data = read_wrdata(os.path.join(folder, f"{name}.dat"), ["v(cmp_out)", "v(outp)", "v(outn)", "v(cclk)"])
    times, vin, high = decisions(data["scale"], data["v(cmp_out)"], data["v(cclk)"], data["v(outp)"] - data["v(outn)"])
    return [(vin[(times > start + 50e-9) & (times < stop - 50e-9)], high[(times > start + 50e-9) & (times < stop - 50e-9)])
            for start, stop in spans]


def comparator_thresholds(folder, header, netlist, corner=""):
    """(vos0, vos1) in mV: the comparator's thresholds with straight and crossed gates, referred to its inputs."""
    coarse = comparator_run(folder, header, netlist, corner, "cmp", [COARSE, COARSE])
    t0 = threshold(*coarse[0], rising=True)
    t1 = threshold(*coarse[1], rising=False)
    fine = comparator_run(folder, header, netlist, corner, "cmpfine",
                          [(t0 - FINE_SPAN, t0 + FINE_SPAN, FINE_STEPS), (t1 - FINE_SPAN, t1 + FINE_SPAN, FINE_STEPS)])
    return 1e3 * threshold(*fine[0], rising=True), -1e3 * threshold(*fine[1], rising=False)


def comparator_noise(path):
    data = read_wrdata(path, ["inoise_spectrum"])
    return 1e3 * integrated_noise(data["scale"], data["inoise_spectrum"], NOISE_STOP)


def trim_sample(folder, header, netlist, corner="", seed=1):
    """Figures of one trim at the header's corner (corner: extra deck lines, e.g. another .temp and vdd)."""
    # The search would take about 35 CPU-minutes a sample on transistors (benches/trim_transistor.sp), so it runs
    # on the model, fed by transistor runs of the same sample and corner: the macro's levels, the comparator's
    # thresholds in both swap states and its noise.
    segments = [(0.0, 32), (CODE_AT, 33)]
    ngspice(folder, "top.sp", TOP_DECK.format(header=header, netlist=netlist, root=ROOT, corner=corner,
                                              saved=" ".join(SAVED), cal_at=f"{CAL_AT:.6g}", cal_edge=f"{CAL_AT + 1e-9:.6g}",
                                              code=code_sources(segments), stop=f"{WINDOWS['v33_cal'][1]:.6g}"))
    levels = macro_levels(os.path.join(folder, "top.dat"), WINDOWS)
    lsb = levels["v32_cal"] - levels["v33_cal"]
    if not 0.5 < lsb < 2.5:
        raise MeasureError(f"one code moved the output by {lsb:.3f} mV: not a working trim DAC")
    vos0, vos1 = comparator_thresholds(folder, header, netlist, corner)
    ngspice(folder, "noise.sp", NOISE_DECK.format(header=header, netlist=netlist, corner=corner))
    noise = comparator_noise(os.path.join(folder, "noise.dat"))
    # rtl/trim_ctrl.sv against the model (tb/trim_model_tb.sv), its noise seeded by the sample
    code = model_trim(PROGRAM, levels["v32"], levels["v32_cal"], lsb, vos0, vos1, noise, seed)
    # offset_after_mv is the model's, the cal-low level moved by the code's LSBs, and noise_mv an estimate from
    # .noise. The other figures are the schematic's.
    return {"offset_before_mv": levels["v32"], "offset_cal_mv": levels["v32_cal"], "lsb_mv": lsb,
            "vos_mv": vos0, "vos_swap_mv": vos1, "noise_mv": noise, "code": code,
            "offset_after_mv": levels["v32"] - lsb * (code - 32)}


def main():
    folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    figures = trim_sample(folder, header, netlist, seed=int(os.environ.get("SIGNOFF_SEED", "1") or 1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
