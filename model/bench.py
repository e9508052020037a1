"""Model bench: block runs at one corner, the parameters they give, and the model's figures."""

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import calibrate
from model.calibrate import CLOCK, INPUTS, MeasureError, measure

ROOT = calibrate.ROOT
TOP = ROOT / "cells" / "masvif.spice"

# levels of the ramps, V
BAND = (0.6, 0.9)           # C_eff slopes and the agreement ramp, centred on the DC sweep's 0.75 V
HOLD_UP = 0.55
HOLD_DOWN = 0.95
RELEASE = 100e-9
# the threshold ramps start THRESHOLD_LEAD before the designed level, which holds a comparator's
# offset (sigma 4.4 mV) and the taps' lift by the clocked comparator (1 to 3 mV) four times
# over, and move THRESHOLD_RATE a clock, which brackets the threshold to a clock; a run stops
# at its first decision, and a decision within two clocks of the start is an error
THRESHOLD_LEAD = 20e-3
THRESHOLD_RATE = 0.5e-3     # V a clock
DC_STEP = 0.005             # V, the 41 model inputs

HEAD = """{title}
.include {header}
.include {netlist}

Vdd avdd 0 {{vdd}}
Vdv dvdd 0 {{dvdd}}
Vpd pd 0 0
Vref vref_s 0 1.1
Rref vref_s vref 100
Vin vin_s 0 {vin}
Rin vin_s vin 10k
* the swap through its shifter, as the pulse generator drives it: state 0 unless a deck alters it
Vchop chop 0 0

* BLOCKS, WIRED AS IN MASVIF
{wiring}
"""

# tap select: static code from bench sources; code 0 picks t0
SELECT = """Vs0 sel0_h 0 {{vdd*{b0}}}
Vs0b sel0b_h 0 {{vdd*{n0}}}
Vs1 sel1_h 0 {{vdd*{b1}}}
Vs1b sel1b_h 0 {{vdd*{n1}}}
Vs2 sel2_h 0 {{vdd*{b2}}}
Vs2b sel2b_h 0 {{vdd*{n2}}}
Vs3 sel3_h 0 {{vdd*{b3}}}
Vs3b sel3b_h 0 {{vdd*{n3}}}
"""

DC = """
* STEERING, UP FIRST
Vint vint 0 0.75
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}

.control
set num_threads=1
dc Vin 1.3 1.5 DCSTEP
let iup = i(Vint)
wrdata dc_up.dat iup v(vh) v(vhold) TAPS
let va = v(avdd)[0]
alter Vup dc = 0
alter Vupb dc = $&va
alter Vdn dc = $&va
alter Vdnb dc = 0
dc Vin 1.3 1.5 DCSTEP
let idn = -i(Vint)
wrdata dc_dn.dat idn
* SWAP STATE 1
let vd = v(dvdd)[0]
alter Vchop dc = $&vd
dc Vin 1.3 1.5 DCSTEP
let idn1 = -i(Vint)
wrdata dc_dn1.dat idn1
let va = v(avdd)[0]
alter Vup dc = $&va
alter Vupb dc = 0
alter Vdn dc = 0
alter Vdnb dc = $&va
dc Vin 1.3 1.5 DCSTEP
let iup1 = i(Vint)
wrdata dc_up1.dat iup1
.endc
.end
"""

# vint held by a bench switch, then let ramp; only the approached comparator is clocked
RAMP = """
Chip hip 0 10f                                     ; estimated latch input and wire
Clop lop 0 10f
.param up_on = 1
Vchi clk_hi_s 0 pulse({{vdd}} {{vdd*(1-up_on)}} 10n 0.8n 0.8n 9.2n 20n)
Vclo clk_lo_s 0 pulse({{vdd}} {{vdd*up_on}} 10n 0.8n 0.8n 9.2n 20n)
Rchi clk_hi_s clk_hi 100
Rclo clk_lo_s clk_lo 100

Vforce vforce 0 {{{hold_down} - {hold_span}*up_on}}
Sforce vint vforce hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14
Vhold_ctl hold 0 pwl(0 1 {release} 1 {release_end} 0)

Vup up 0 {{vdd*up_on}}
Vupb upb 0 {{vdd*(1-up_on)}}
Vdn dn 0 {{vdd*(1-up_on)}}
Vdnb dnb 0 {{vdd*up_on}}

.save v(vint) i(vforce) v(clk_hi) v(clk_lo)
.control
set num_threads=1
tran 1n {stop}
wrdata ramp_up.dat v(vint) i(vforce) v(clk_hi)
alterparam up_on = 0
reset
tran 1n {stop}
wrdata ramp_dn.dat v(vint) i(vforce) v(clk_lo)
.endc
.end
"""

# the analog loop without pulsegen: the latch turns the ramps; it is released from power-down
# on its own pd_h while the rest stays awake, so no wake transient enters the run
LOOP = """
Vclk clk_s 0 pulse({{vdd}} 0 10n 0.5n 0.5n 9.5n 20n)
Rclk clk_s clk_h 100
Vpdrs pd_rs_s 0 pwl(0 {{vdd}} 40n {{vdd}} 40.5n 0)
Rpdrs pd_rs_s pd_rs 100
Cdir dir_h 0 10f                                   ; estimated down-shifter input and wire

Vforce vforce 0 {hold_up}
Sforce vint vforce hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14
Vhold_ctl hold 0 pwl(0 1 {release} 1 {release_end} 0)

.save v(vint) v(clk_hi) v(clk_lo) v(hip) v(lop)
.control
set num_threads=1
tran 1n {stop}
wrdata loop.dat v(vint) v(clk_hi) v(clk_lo) v(hip) v(lop)
.endc
.end
"""

# a slow ramp of 0.5 mV a clock through each threshold, from a bench current into vint;
# hi = 1 ramps up through vh, hi = 0 down through the tap that all-equal select bits pick
THRESHOLD = """
Chip hip 0 10f                                     ; estimated latch input and wire
Clop lop 0 10f
.param hi = 1 top = 0 start = {hi_start}
Vchi clk_hi_s 0 pulse({{vdd}} {{vdd*(1-hi)}} 10n 0.8n 0.8n 9.2n 20n)
Vclo clk_lo_s 0 pulse({{vdd}} {{vdd*hi}} 10n 0.8n 0.8n 9.2n 20n)
Rchi clk_hi_s clk_hi 100
Rclo clk_lo_s clk_lo 100
{select}
Vforce vforce 0 {{start}}
Sforce vint vforce hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e14
Vhold_ctl hold 0 pwl(0 1 {release} 1 {release_end} 0)
Iramp 0 vint {{{current}*(2*hi - 1)}}

.save v(vint) v(clk_hi) v(clk_lo) v(hip) v(lop) v(vh) v(vl)
* each run stops where its comparator first decides
.control
set num_threads=1
stop when v(hip) > {half}
tran 0.2n {stop}
wrdata vth_hi.dat v(vint) v(clk_hi) v(hip) v(vh)
alterparam hi = 0
alterparam start = {lo0_start}
reset
delete all
stop when v(lop) > {half}
tran 0.2n {stop}
wrdata vth_lo0.dat v(vint) v(clk_lo) v(lop) v(vl)
alterparam top = 1
alterparam start = {lo15_start}
reset
delete all
stop when v(lop) > {half}
tran 0.2n {stop}
wrdata vth_lo15.dat v(vint) v(clk_lo) v(lop) v(vl)
.endc
.end
"""

SELECT_ALL = "\n".join(f"Vs{k} sel{k}_h 0 {{vdd*top}}\nVs{k}b sel{k}b_h 0 {{vdd*(1-top)}}" for k in range(4))


# KLU breaks .noise: the header's options select KLU, and a later ".option sparse" in this deck
# puts the Sparse solver back for this run alone
NOISE = """
.option sparse

* V-TO-I: current noise of the up and the down output into vint at 0.75 V
Vint vint 0 0.75
Hsense isense 0 Vint 1
.param up_on = 1
Vup up 0 {{vdd*up_on}}
Vupb upb 0 {{vdd*(1-up_on)}}
Vdn dn 0 {{vdd*(1-up_on)}}
Vdnb dnb 0 {{vdd*up_on}}

* COMPARATOR AT ITS DECISION POINT: evaluating, both inputs at the hi threshold
Vclkn clkn 0 0
Vcp cinp 0 1.0 ac 1
Vcn cinn 0 1.0
Xcn avdd 0 clkn cinp cinn coutp coutn cmp
Ccp coutp 0 10f
Ccn coutn 0 10f

* POLY RESISTOR: a copy of the conversion resistor on a test current
Itest 0 rtest dc 1u ac 1
Xrtest rtest 0 0 rppd w=1u l=18.3u b=7

.control
set num_threads=1
op
let r_test = v(rtest) / 1u
wrdata noise_op.dat r_test
noise v(isense) Vin dec 10 1k 1g
setplot noise1
wrdata noise_up.dat onoise_spectrum
alterparam up_on = 0
reset
noise v(isense) Vin dec 10 1k 1g
setplot noise3
wrdata noise_dn.dat onoise_spectrum
noise v(xcn.op, xcn.on) Vcp dec 10 1k 10g 1
setplot noise5
wrdata noise_cmp.dat inoise_spectrum onoise_spectrum {pair}
noise v(rtest) Itest dec 10 1k 1g
setplot noise7
wrdata noise_r.dat onoise_spectrum
.endc
.end
"""


def pair_noise(netlist):
    """Noise vectors of the comparator's input devices (gate on inp or inn) in the noise deck."""
    names, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "cmp"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].upper() == "X" and len(words) > 5 and words[2] in ("inp", "inn"):
            names.append(f"onoise_n.xcn.{words[0].lower()}.n{words[5].lower()}")
    if not names:
        raise MeasureError("no comparator input device in the netlist")
    return names


def wiring(names, rename=None):
    """Lines of the masvif subcircuit for the named elements, with vss on ground.

    rename maps an element to its own net renames.
    """
    rename = rename or {}
    found = {}
    inside = False
    for line in TOP.read_text().splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == "masvif":
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
        if not inside or words[0] not in names:
            continue
        nets = len(words) - 2 if words[0][0].upper() == "X" else 2
        own = {"vss": "0", **rename.get(words[0], {})}
        nets_renamed = [own.get(net, net) for net in words[1:1 + nets]]
        found[words[0]] = " ".join([words[0]] + nets_renamed + words[1 + nets:])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{TOP.name} has no {', '.join(missing)}")
    return "\n".join(found[name] for name in names)


def ns(seconds):
    return f"{seconds * 1e9:.6g}n"


def select(code):
    bits = {}
    for k in range(4):
        bits[f"b{k}"] = (code >> k) & 1
        bits[f"n{k}"] = 1 - bits[f"b{k}"]
    return SELECT.format(**bits)


ANALOG = ["Xlpd", "Xbias", "Xvi", "Xmir", "Xcore", "Xlsc"]
NODE = ["Xcint", "Cwint", "Xlad", "Xchi", "Xclo"]


def decks(environment, lead=THRESHOLD_LEAD, rate=THRESHOLD_RATE, dc_step=DC_STEP):
    common = {"header": environment["SIGNOFF_HEADER"], "netlist": environment["SIGNOFF_NETLIST"]}
    taps = " ".join(f"v(xlad.t{k})" for k in range(calibrate.TAPS))
    release = {"release": ns(RELEASE), "release_end": ns(RELEASE + 0.1e-9)}
    result = {}

    result["dc"] = (HEAD.format(title="Masvif model: up and down currents against vin, ladder taps", vin=1.4,
                                wiring=wiring(ANALOG + ["Xlad"]), **common)
                    + select(0) + DC.replace("TAPS", taps).replace("DCSTEP", f"{dc_step:g}"))

    result["ramp"] = (HEAD.format(title="Masvif model: vint ramps at 1.5 V for C_eff", vin=1.5,
                                  wiring=wiring(ANALOG + NODE), **common)
                      + select(0) + RAMP.format(hold_down=HOLD_DOWN, hold_span=HOLD_DOWN - HOLD_UP,
                                                stop=ns(RELEASE + 160e-9), **release))

    # 860 ns after release: the top and bottom turns and the next up ramp at slow, whose ramps
    # are about 20 % slower than at tt
    result["loop"] = (HEAD.format(title="Masvif model: up ramp and two turns at 1.4 V", vin=1.4,
                                  wiring=wiring(ANALOG + NODE + ["Xrs"], {"Xrs": {"pd_h": "pd_rs"}}), **common)
                      + select(8) + LOOP.format(hold_up=HOLD_UP, stop=ns(RELEASE + 860e-9), **release))

    result["noise"] = (HEAD.format(title="Masvif model: noise of the V-to-I and the comparator", vin="1.4 ac 1",
                                   wiring=wiring(ANALOG), **common)
                       + NOISE.format(pair=" ".join(pair_noise(environment["SIGNOFF_NETLIST"]))))

    # from 8 mV before the designed level, so a shift of up to 8 mV either way is found
    ramp = rate / CLOCK * calibrate.DESIGN_CEFF
    result["vth"] = (HEAD.format(title="Masvif model: thresholds in place, real ladder, clocked", vin=1.4,
                                 wiring=wiring(NODE), **common)
                     + THRESHOLD.format(hi_start=1.0 - lead, lo0_start=0.4775 + lead,
                                        lo15_start=0.5225 + lead, current=f"{ramp:.4e}",
                                        select=SELECT_ALL, half=f"{0.5 * supply():g}",
                                        stop=ns(RELEASE + 2 * lead / rate * CLOCK), **release))
    return result


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0:
        return f"{name}: ngspice exit {code}, see {name}.log"
    for bad in ("Transient op", "timestep too small", "Error:", "error:"):
        if bad in log_text:
            return f"{name}: '{bad}' in {name}.log"
    return None


def read(folder, name, columns):
    return measure.read_table(folder / name, columns)


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "3.3"))


def read_currents(folder):
    """Up and down currents at the model inputs in both swap states, vh, vhold and the taps at 1.4 V."""
    vin, columns = read(folder, "dc_up.dat", 3 + calibrate.TAPS)
    result = {}
    raw = {"up": columns[0]}
    for name in ("dn", "up1", "dn1"):
        vin_other, (raw[name],) = read(folder, f"dc_{name}.dat", 1)
        if not np.array_equal(vin, vin_other):
            raise MeasureError(f"dc_up.dat and dc_{name}.dat differ in vin")
    result["up"], result["down"] = calibrate.currents(vin, raw["up"], raw["dn"])
    result["up1"], result["down1"] = calibrate.currents(vin, raw["up1"], raw["dn1"])
    middle = int(np.argmin(np.abs(vin - 1.4)))
    result["vh"] = float(columns[1][middle])
    result["vhold"] = float(columns[2][middle])
    result["taps"] = [float(column[middle]) for column in columns[3:]]
    if np.any(np.diff(result["taps"]) <= 0) or not result["taps"][-1] < result["vh"]:
        raise MeasureError("ladder taps are not in order below vh")
    return result


def read_thresholds(folder, vdd):
    """Each comparator's threshold in place against its tap: hi, lo at tap 0 and at tap 15, V."""
    shifts = {}
    for name, column in (("hi", "hip"), ("lo0", "lop"), ("lo15", "lop")):
        time, (vint, clock, output, tap) = read(folder, f"vth_{name}.dat", 4)
        instants = calibrate.falling_edges(time, clock, vdd)
        decided = measure.crossings(time, output, 0.5 * vdd)
        decided = decided[decided > RELEASE]
        if len(decided) == 0:
            raise MeasureError(f"vth_{name}.dat: the comparator never decided")
        if np.count_nonzero((instants > RELEASE) & (instants < decided[0])) < 2:
            raise MeasureError(f"vth_{name}.dat: the comparator decided within two clocks of the "
                               f"ramp's start: its threshold lies beyond the ramp's lead")
        level, width = calibrate.threshold(time, vint, instants, decided[0])
        shifts[name] = level - tap[0]
    return shifts


def calibrate_from(folder, corner):
    """Model parameters from the runs in folder, and the figures that go with them."""
    vdd = supply()
    figures = {}

    # CURRENTS AND TAPS
    dc = read_currents(folder)
    up, down, up1, down1 = dc["up"], dc["down"], dc["up1"], dc["down1"]
    vh, vhold, taps = dc["vh"], dc["vhold"], dc["taps"]

    # C_EFF AT 1.5 V
    capacitance = {}
    for direction, sign in (("up", 1), ("dn", -1)):
        time, (vint, held, clock) = read(folder, f"ramp_{direction}.dat", 3)
        instants = calibrate.falling_edges(time, clock, vdd)
        current = abs(calibrate.mean_over_clocks(time, held, RELEASE - 80e-9, 4))
        slope = sign * calibrate.ramp_slope(time, vint, instants, *BAND, after=RELEASE)
        if slope <= 0:
            raise MeasureError(f"the {direction} ramp runs the wrong way")
        capacitance[direction] = current / slope
        figures[f"i_held_{direction}15_ua"] = current * 1e6

    # THRESHOLDS IN PLACE
    shifts = read_thresholds(folder, vdd)
    for name, shift in shifts.items():
        figures[f"vth_{name}_mv"] = shift * 1e3

    # TURNS AND THE AGREEMENT RAMP AT 1.4 V
    time, (vint, clock_hi, clock_lo, hip, lop) = read(folder, "loop.dat", 5)
    instants = np.sort(np.concatenate([calibrate.falling_edges(time, clock_hi, vdd),
                                       calibrate.falling_edges(time, clock_lo, vdd)]))
    instants = instants[instants > RELEASE]
    ramp = calibrate.ramp_time(time, vint, instants, *BAND)
    top = measure.crossings(time, hip, 0.5 * vdd)
    top = top[top > RELEASE]
    if len(top) == 0:
        raise MeasureError("loop.dat: no top turn")
    bottom = measure.crossings(time, lop, 0.5 * vdd)
    bottom = bottom[bottom > top[0]]
    if len(bottom) == 0:
        raise MeasureError("loop.dat: no bottom turn")
    latency_top, restart_top, _, _ = calibrate.turn(time, vint, instants, top[0])
    latency_bottom, restart_bottom, _, _ = calibrate.turn(time, vint, instants, bottom[0])

    params = {
        "corner": corner,
        "vin": [float(v) for v in INPUTS],
        "i_up": [float(v) for v in up],
        "i_dn": [float(v) for v in down],
        "i_up1": [float(v) for v in up1],
        "i_dn1": [float(v) for v in down1],
        "c_up": capacitance["up"],
        "c_dn": capacitance["dn"],
        "vh": vh,
        "taps": taps,
        "vhold": vhold,
        "vos_hi": shifts["hi"],
        "vos_lo": 0.5 * (shifts["lo0"] + shifts["lo15"]),
        "t_L": 0.5 * (latency_top + latency_bottom),
        "restart": 0.5 * (restart_top + restart_bottom),
        "T_clk": CLOCK,
        "dither": calibrate.dither(),
    }
    calibrate.check(params)

    # PARAMETERS
    at = {v: int(np.argmin(np.abs(INPUTS - v))) for v in (1.3, 1.4, 1.5)}
    figures.update({
        "i_up13_ua": up[at[1.3]] * 1e6, "i_up15_ua": up[at[1.5]] * 1e6,
        "i_dn13_ua": down[at[1.3]] * 1e6, "i_dn15_ua": down[at[1.5]] * 1e6,
        "c_up_pf": capacitance["up"] * 1e12, "c_dn_pf": capacitance["dn"] * 1e12,
        "vh_v": vh, "tap0_v": taps[0], "tap15_v": taps[-1], "vhold_v": vhold,
        "t_l_top_ns": latency_top * 1e9, "t_l_bottom_ns": latency_bottom * 1e9,
        "dead_top_clk": restart_top / CLOCK, "dead_bottom_clk": restart_bottom / CLOCK,
    })

    figures.update({
        "i_up13_1_ua": up1[at[1.3]] * 1e6, "i_up15_1_ua": up1[at[1.5]] * 1e6,
        "i_dn13_1_ua": down1[at[1.3]] * 1e6, "i_dn15_1_ua": down1[at[1.5]] * 1e6,
    })

    # CONSTANTS AGAINST DESIGN: the ratio in each swap state and over a pair of periods
    figures["ratio_du_0"] = down[at[1.4]] / up[at[1.4]]
    figures["ratio_du_1"] = down1[at[1.4]] / up1[at[1.4]]
    figures["ratio_du"] = 0.5 * (figures["ratio_du_0"] + figures["ratio_du_1"])
    # the slopes' ratio, which the turn map sees: the down ramp's node is a little larger
    figures["slope_du"] = figures["ratio_du"] * capacitance["up"] / capacitance["dn"]
    figures["window_v"] = vh - float(np.mean(taps))
    figures["ceff_pf"] = capacitance["up"] * 1e12

    # AGREEMENT
    model_ramp = calibrate.model_ramp_time(params, 1.4, *BAND)
    figures["ramp_tr_ns"] = ramp * 1e9
    figures["ramp_model_ns"] = model_ramp * 1e9
    figures["ramp_err_pct"] = abs(model_ramp / ramp - 1) * 100

    # JITTER ESTIMATE AT 1.4 V
    figures.update(jitter(folder, params))

    # COUNT OF 64 PERIODS, 41 INPUTS
    code = calibrate.counts(params)
    figures["min_step_counts"] = calibrate.min_step(code)
    figures["residue_rms_counts"] = calibrate.residue_rms(code)
    figures["code_inl_pct"] = calibrate.code_inl_pct(code)
    return params, figures


def jitter(folder, params):
    """Period jitter at 1.4 V from .noise: both ramps' current noise and both decisions' noise.

    An estimate, since ngspice has no periodic noise analysis. The comparator's share is its
    input devices' noise at the decision point (evaluating, inputs equal), over the bandwidth
    1/(2 t_L) of its integration; the latch's noise, divided by the integration gain, is left out.
    """
    result = {}
    resistance = calibrate.read_value(folder / "noise_op.dat")
    frequency, (density,) = read(folder, "noise_r.dat", 1)
    ratio = calibrate.thermal_ratio(float(np.median(density[frequency <= 1e6])), resistance,
                                    float(os.environ.get("SIGNOFF_TEMP", "27")))
    if not 0.8 < ratio < 1.25:
        raise MeasureError(f"poly resistor noise is {ratio:.3f} of 4kTR: the noise figures are void")
    result["rnoise_ratio"] = ratio

    design = calibrate.design(params, 1.4)
    window = design.vh - float(np.mean(design.vl_taps))
    squares = 0.0
    for direction, current in (("up", float(design.I_u)), ("dn", float(design.I_d))):
        frequency, (density,) = read(folder, f"noise_{direction}.dat", 1)
        duration = params["c_up"] * window / current
        seconds = calibrate.charge_noise(frequency, density, duration) / current
        result[f"jitter_{direction}_ps"] = seconds * 1e12
        result[f"i_noise_{direction}_pa"] = float(np.interp(1e6, frequency, density)) * 1e12
        squares += seconds ** 2

    frequency, (referred, output, *pair) = read(folder, "noise_cmp.dat", 2 + len(pair_noise(
        os.environ["SIGNOFF_NETLIST"])))
    gain = output / referred
    pair_density = np.sqrt(np.sum(np.square(pair), axis=0)) / gain
    sigma = calibrate.band_noise(frequency, pair_density, 1 / (2 * params["t_L"]))
    result["cmp_noise_uv"] = sigma * 1e6
    for slope in (design.s_u, design.s_d):
        squares += (sigma / float(slope)) ** 2
    result["jitter_est_ps"] = float(np.sqrt(squares)) * 1e12
    return result


def main(argv):
    if argv[:1] == ["--save"]:
        return save(Path(argv[1]))
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    texts = decks(os.environ)
    with ThreadPoolExecutor(max_workers=2) as pool:
        failures = [f for f in pool.map(lambda item: run(folder, *item), texts.items()) if f]
    if failures:
        for failure in failures:
            print(f"model: {failure}", file=sys.stderr)
        return 1
    try:
        params, figures = calibrate_from(folder, corner)
    except (MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    for name, value in figures.items():
        measure.emit(name, value if isinstance(value, int) else float(value))
    return 0


def save(folder):
    """Commit the parameters of a named tt run as model/params_tt.json."""
    params = json.loads((folder / "params.json").read_text())
    calibrate.check(params)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    target = ROOT / "model" / f"params_{params['corner']}.json"
    params = {"generated": f"written by python3 -m model.bench --save from the run of "
                           f"'signoff sim signoff/masvif.toml model --corner {params['corner']}' on commit "
                           f"{commit or 'unknown'}; do not edit", **params}
    target.write_text(json.dumps(params, indent=1) + "\n")
    print(f"wrote {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
