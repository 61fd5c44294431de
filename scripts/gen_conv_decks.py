#!/usr/bin/env python3
"""Types out the three converter decks that convert a list of input levels once each.

  benches/staircase.cir  the 64 half-LSB levels Vin_j = Vrefn + (j + 0.5) LSB/2, converted in
                         the order j = 0, 63, 1, 62, 2, 61, ... so that every conversion
                         follows a step of up to full scale, up or down (design review R11);
                         writes the record staircase.txt (format 2 of tools/staircase.py,
                         lines in conversion order, each with its j)
  benches/sine.cir       one period of 128 conversions of the 581.25 kHz sine at -0.5 dBFS
                         (31/128 of 2.4 MS/s, coherent): each code against the ideal code of
                         the sine's value at its sampling instant; prints code_error_max
  benches/steps.cir      the step sequence of design review R10 (1.19, 0.616875, 0.901875,
                         0.6046875, 1.183125 V): prints each conversion's code, its ideal code
                         and code_error_max
  benches/sleep.cir      the sleep bench (architecture section 5) on the gate-level macro
                         (src/sar5_adc_gates.spice): sleep raised mid-conversion with the clock
                         running, the park shown, the four supplies' mean currents over 16
                         clocks, then sleep released, a full-scale jump of Vin, and the first
                         conversion after wake against its ideal code

The decks share their stimuli, typed by benches/stimuli.py as for the transition searches of
benches/search.py: the whole converter (src/sar5_adc_cosim.spice), vrefp and vrefn through
50 Ohm, clk and the digital inputs as {vdd} pulses with 0.5 ns edges through 50 Ohm, 5 fF on
every output pin, the transient command; Vin from an ideal piecewise-linear source (the sine's
from a sine source) through 1 kOhm with 1 ns edges. Conversion 0 is a warm-up at the first
level; conversion m >= 1 converts level m - 1, and Vin moves to level m at 3.25 T into
conversion m, while the input switches are open. Each code is read 7.5 T into its
conversion, with eoc high (checked).

The levels are long lists, so the decks are typed out by this script rather than by hand:
  python3 scripts/gen_conv_decks.py staircase > benches/staircase.cir
  python3 scripts/gen_conv_decks.py steps > benches/steps.cir
  python3 scripts/gen_conv_decks.py sine > benches/sine.cir
  python3 scripts/gen_conv_decks.py sleep > benches/sleep.cir
"""
import math
import os
import sys



# the conversion order is the staircase measurement's own (tools/staircase.py), so that the
# deck and the reader of its record cannot disagree
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from staircase import interleaved  # noqa: E402
import cost  # noqa: E402  (the deck's cost line, read by scripts/ci_budget.py)
# the sources, the macro, its loads and the transient command, shared with benches/search.py
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import stimuli as stim  # noqa: E402

VREFN, VREFP, LSB = stim.VREFN, stim.VREFP, stim.LSB
T = 1 / 19.2e6
T0 = 4 * T               # c0 of conversion 0: rst_n rises at 1.25 T, c0 at the third edge


def vin_text(v):
    """A level as a literal string with 7 decimals (ngspice's $&vec prints only 6 digits)."""
    return f"{v:.7f}"


def pwl(levels):
    pts = [f"0 {levels[0]:.9f}"]
    for m in range(1, len(levels)):
        t = T0 + m * 8 * T + 3.25 * T
        pts.append(f"{t:.6e} {levels[m - 1]:.9f} {t + 1e-9:.6e} {levels[m]:.9f}")
    return "\n".join("+ " + p for p in pts)


def stimuli(vsrc_lines, top="src/sar5_adc_cosim.spice", digital=None):
    """The decks' shared netlist: the includes, then benches/stimuli.py's sources, macro and
    loads around this deck's own Vin source."""
    return "\n".join([
        ".include src/sar5_core.spice",
        f".include {top}",
        stim.PARAM_T,
        "",
        stim.supplies(),
        vsrc_lines,
        stim.VIN_R,
        "",
        digital or stim.digital(tmode=0, tcode=0),
        stim.macro("sar5_adc"),
    ])


def pwl_source(levels):
    return ("* Vin: one level a conversion, 1 ns edges, through the 1 kOhm source resistance\n"
            "vsrc vsrc 0 pwl(\n" + pwl(levels) + "\n+ )")


READ = """\
  let tr = t0 + (m + 1)*tc + 7.5*tt
  meas tran veoc find v(eoc) at=$&tr
  meas tran b4 find v(d4) at=$&tr
  meas tran b3 find v(d3) at=$&tr
  meas tran b2 find v(d2) at=$&tr
  meas tran b1 find v(d1) at=$&tr
  meas tran b0 find v(d0) at=$&tr
  if veoc < 0.9
    let bad = bad + 1
  end
"""


def control_head(nconv):
    return f"""\
.control
set num_threads=1
save v(d4) v(d3) v(d2) v(d1) v(d0) v(eoc) v(vin) v(vdda)
let tt = 52.083333e-9
let t0 = 4*tt
let tc = 8*tt
let tstop = t0 + {nconv + 1}*tc
{stim.TRAN.format(tstop="$&tstop")}
meas tran vdd find v(vdda) at=1n
let m = 0
let bad = 0
"""


def staircase():
    n = 64
    order = interleaved(n)
    levels = [VREFN + (j + 0.5) * LSB / 2 for j in order]
    out = [
        "sar5 staircase: 64 half-LSB levels, converted in the order 0, 63, 1, 62, ..., after one warm-up",
        "* Generated by scripts/gen_conv_decks.py; do not edit by hand.",
        "* Whole converter on transistors (src/sar5_adc_cosim.spice), controller through d_cosim.",
        "* Vin_j = Vrefn + (j + 0.5) LSB/2, j = 0..63, ideal code floor(j/2), converted in the",
        "* order j = 0, 63, 1, 62, 2, 61, ...: every conversion follows a step of up to full scale,",
        "* up or down, so that the top-plate switch carries up to the whole C dVin (R10, R11).",
        "* Writes staircase.txt, the record that tools/staircase.py reads (post script), which",
        "* prints code_error_max, missing_codes and nonmonotonic.",
        "* Timing: clk rises at k T; rst_n rises at 1.25 T, so c0 of conversion 0 begins at 4 T;",
        "* Vin moves at 3.25 T into each conversion to the level that the next one converts; each",
        "* code is read 7.5 T into its conversion, with eoc high (checked).",
        stimuli(pwl_source(levels)),
        control_head(n),
        "compose jord values " + " ".join(str(j) for j in order),
        'echo "sar5-staircase 2" > staircase.txt',
        'echo "steps 64" >> staircase.txt',
        'echo "vrefn 0.6" >> staircase.txt',
        'echo "vrefp 1.2" >> staircase.txt',
        'echo "vdd $&vdd" >> staircase.txt',
        'echo "# j vin_v d4 d3 d2 d1 d0 in conversion order (volts at the pins, 7.5 T in)" >> staircase.txt',
        "foreach vj " + " ".join(vin_text(v) for v in levels),
        "  let jj = jord[m]",
        READ.rstrip("\n"),
        '  echo "step $&jj $vj $&b4 $&b3 $&b2 $&b1 $&b0" >> staircase.txt',
        "  let m = m + 1",
        "end",
        "if bad = 0",
        '  echo "end 64" >> staircase.txt',
        "else",
        '  echo "# eoc was low at $&bad reading times: the record is left without its end line" >> staircase.txt',
        "end",
        'echo "eoc_misaligned = $&bad"',
        cost.DECK_SHELL % (n + 1, 1),
        ".endc",
        ".end",
    ]
    return "\n".join(out) + "\n"


R10_LEVELS = [1.19, 0.616875, 0.901875, 0.6046875, 1.183125]


def steps():
    levels = R10_LEVELS
    n = len(levels)
    ideal = [min(31, max(0, int((v - VREFN) // LSB))) for v in levels]
    out = [
        "sar5 steps: the step sequence of design review R10, one conversion each, after one warm-up",
        "* Generated by scripts/gen_conv_decks.py; do not edit by hand.",
        "* Whole converter on transistors, controller through d_cosim. Levels 1.19, 0.616875,",
        "* 0.901875, 0.6046875, 1.183125 V (ideal codes 31, 0, 16, 0, 31): a full-scale step down,",
        "* half-scale up, down, full scale up; with a weak top-plate switch the last read 27 at",
        "* ss_cold. Prints code_N and ideal_N for each conversion and code_error_max.",
        stimuli(pwl_source(levels)),
        control_head(n),
        "compose ideal values " + " ".join(str(c) for c in ideal),
        "let worst = 0",
        "foreach vj " + " ".join(vin_text(v) for v in levels),
        READ.rstrip("\n"),
        "  let code = 16*(b4 gt vdd/2) + 8*(b3 gt vdd/2) + 4*(b2 gt vdd/2) + 2*(b1 gt vdd/2) + (b0 gt vdd/2)",
        "  let idl = ideal[m]",
        "  let err = abs(code - idl)",
        "  if err > worst",
        "    let worst = err",
        "  end",
        '  echo "conversion $&m: vin $vj V, code $&code, ideal $&idl"',
        "  let m = m + 1",
        "end",
        'echo "code_error_max = $&worst"',
        'echo "eoc_misaligned = $&bad"',
        cost.DECK_SHELL % (n + 1, 1),
        ".endc",
        ".end",
    ]
    return "\n".join(out) + "\n"


FSIN = 31 / 128 * 2.4e6          # 581.25 kHz
AMP = 0.3 * 10 ** (-0.5 / 20)     # -0.5 dBFS of the 0.6 V span
NSINE = 128


def sine():
    """Vin a continuous sine through 1 kOhm; conversion m >= 1 samples it at
    t0 + m tc + 1.5 T (trk_top's fall); the ideal code is that of the sine there."""
    ts = [T0 + m * 8 * T + 1.5 * T for m in range(1, NSINE + 1)]
    vs = [0.9 + AMP * math.sin(2 * math.pi * FSIN * t) for t in ts]
    ideal = [min(31, max(0, math.floor((v - VREFN) / LSB))) for v in vs]
    netlist = stimuli("* Vin: the sine, through the 1 kOhm source resistance\n"
                      "vsrc vsrc 0 sin(0.9 %.9f %.6f 0 0 0)" % (AMP, FSIN))
    out = [
        "sar5 sine: one period of 128 conversions of the 581.25 kHz sine at -0.5 dBFS, on transistors",
        "* Generated by scripts/gen_conv_decks.py; do not edit by hand.",
        "* Whole converter on transistors, controller through d_cosim; 581.25 kHz = 31/128 of",
        "* 2.4 MS/s, so the 128 conversions take 128 distinct phases of the sine. Conversion m >= 1",
        "* samples at t0 + m tc + 1.5 T (trk_top falls); its ideal code is floor((v - Vrefn)/LSB)",
        "* of the sine's value there, typed in below. Any lag of the input switches or memory of",
        "* the top plate shows as code errors at the sine's steep mid-scale (R2, R11).",
        "* Prints one line a conversion and code_error_max, code_errors (conversions off by any).",
        netlist,
        control_head(NSINE),
        "compose ideal values " + " ".join(str(c) for c in ideal),
        "compose vsamp values " + " ".join(f"{v:.6f}" for v in vs),
        "let worst = 0",
        "let nerr = 0",
        "while m < %d" % NSINE,
        READ.rstrip("\n"),
        "  let code = 16*(b4 gt vdd/2) + 8*(b3 gt vdd/2) + 4*(b2 gt vdd/2) + 2*(b1 gt vdd/2) + (b0 gt vdd/2)",
        "  let idl = ideal[m]",
        "  let vsm = vsamp[m]",
        "  let err = code - idl",
        "  if abs(err) > worst",
        "    let worst = abs(err)",
        "  end",
        "  if abs(err) > 0",
        "    let nerr = nerr + 1",
        "  end",
        '  echo "conversion $&m: vin_sampled $&vsm V, code $&code, ideal $&idl, error $&err"',
        "  let m = m + 1",
        "end",
        'echo "code_error_max = $&worst"',
        'echo "code_errors = $&nerr"',
        'echo "eoc_misaligned = $&bad"',
        cost.DECK_SHELL % (NSINE + 1, 1),
        ".endc",
        ".end",
    ]
    return "\n".join(out) + "\n"


# The sleep bench's timing, in clocks T from 0 (clk rises at k T). rst_n rises at 0.25 T, so
# conversion 0's c0 starts at the third rising edge, 3 T (the converter decks release it at
# 1.25 T; a clock earlier here saves a clock of the gate-level controller in reset). Sleep rises
# at 4.25 T, in c1 of conversion 0; by the controller's start rule (rtl/sar5_ctrl.sv) trk_top
# closes at the falling edge after the second rising edge (6.5 T) and the rest parks at the
# third (7 T), with b4 decided and b3 on trial: the conversion is abandoned in its SAR cycle.
# The currents are averaged over 16 whole clocks from 8 T, one clock after the park, where the
# park is checked: trk_top high, trk_in, s4..s0, cmp_clk and eoc low at the core's side of the
# interface buffers. Sleep falls at 24.25 T; the wake conversion's c0 starts at the third
# rising edge after, 27 T, when Vin jumps from the park's level to the wake's (1 ns edge), as
# trk_in rises: the input switches then track for the usual 1.5 T. Its code is read at 34.5 T
# (eoc high, checked; eoc low one clock before, so that it is the first conversion and not a
# late one) against the ideal code of the wake's level, a code centre. The figures are printed
# only when the wake's code is within 1 code of it (the function rows' limit), so that a wrong
# wake fails the sleep row too. Most of the run's CPU is in the gate-level controller's
# conversions and the netlist's setup; the parked clocks are cheap (runs/sleep.txt).
RST_RISE = 0.25
SLEEP_RISE, SLEEP_FALL = 4.25, 24.25
WIN0, WIN1 = 8, 24
WAKE_C0 = 27
WAKE_TOL = 1                         # codes: the function rows' limit
PARK_LEVEL = VREFN + 3.5 * LSB       # code 3's centre: conversion 0 and the park
WAKE_LEVEL = VREFN + 28.5 * LSB      # code 28's centre: 25 codes (0.47 V) up at the wake


# The park's and the wake conversion's readings, shared by the sleep and wake decks: the park
# over the window w0 .. w1 (trk_top high; trk_in, s4..s0, cmp_clk and eoc low at the core's
# side of the interface buffers), then the wake conversion's eoc at tb and tr and its bits at tr.
PARK_WAKE_MEAS = [
    "meas tran ptt min v(xdut.trk_top) from=$&w0 to=$&w1",
    "meas tran pti max v(xdut.trk_in) from=$&w0 to=$&w1",
    "meas tran ps4 max v(xdut.s4) from=$&w0 to=$&w1",
    "meas tran ps3 max v(xdut.s3) from=$&w0 to=$&w1",
    "meas tran ps2 max v(xdut.s2) from=$&w0 to=$&w1",
    "meas tran ps1 max v(xdut.s1) from=$&w0 to=$&w1",
    "meas tran ps0 max v(xdut.s0) from=$&w0 to=$&w1",
    "meas tran pck max v(xdut.cmp_clk) from=$&w0 to=$&w1",
    "meas tran peoc max v(eoc) from=$&w0 to=$&w1",
    "* the wake conversion",
    "meas tran weoc find v(eoc) at=$&tr",
    "meas tran beoc find v(eoc) at=$&tb",
    "meas tran b4 find v(d4) at=$&tr",
    "meas tran b3 find v(d3) at=$&tr",
    "meas tran b2 find v(d2) at=$&tr",
    "meas tran b1 find v(d1) at=$&tr",
    "meas tran b0 find v(d0) at=$&tr",
    "let hi = 0.9*vdd",
    "let lo = 0.1*vdd",
    "let plow = (ps4 lt lo) * (ps3 lt lo) * (ps2 lt lo) * (ps1 lt lo) * (ps0 lt lo) * (pck lt lo) * (peoc lt lo)",
    "let park_ok = (ptt gt hi) * (pti lt lo) * plow",
    "let wake_eoc_ok = (weoc gt hi) * (beoc lt lo)",
]
PARK_ECHO = ('echo "# park: trk_top min $&ptt V, trk_in max $&pti V, s4..s0 max $&ps4 $&ps3 $&ps2 $&ps1 $&ps0 V,'
             ' cmp_clk max $&pck V, eoc max $&peoc V"')


def sleep():
    ideal = int((WAKE_LEVEL - VREFN) // LSB)
    rst_old = "vrst rst0 0 pwl(0 0 {1.25*T} 0 {1.25*T + 0.5n} {vdd})"
    dig = stim.digital(tmode=0, tcode=0)
    if rst_old not in dig:
        raise SystemExit("gen_conv_decks.py: benches/stimuli.py's reset source has changed")
    dig = dig.replace(rst_old, "vrst rst0 0 pwl(0 0 {%g*T} 0 {%g*T + 0.5n} {vdd})" % (RST_RISE, RST_RISE))
    dig = dig.replace(
        "vslp slp0 0 0",
        "vslp slp0 0 pwl(0 0 {%g*T} 0 {%g*T + 0.5n} {vdd} {%g*T} {vdd} {%g*T + 0.5n} 0)"
        % (SLEEP_RISE, SLEEP_RISE, SLEEP_FALL, SLEEP_FALL))
    if "pwl(0 0" not in dig:
        raise SystemExit("gen_conv_decks.py: benches/stimuli.py's sleep source has changed")
    vsrc = ("* Vin: code 3's centre through conversion 0 and the park, then a 0.47 V jump up to code\n"
            "* 28's centre at the wake conversion's c0 (1 ns edge), through the 1 kOhm source resistance\n"
            "vsrc vsrc 0 pwl(0 %.9f {%d*T} %.9f {%d*T + 1n} %.9f)"
            % (PARK_LEVEL, WAKE_C0, PARK_LEVEL, WAKE_C0, WAKE_LEVEL))
    w0, w1 = f"{WIN0}*tt", f"{WIN1}*tt"
    out = [
        "sar5 sleep: parked with the clock running, the supplies' mean currents, then the wake conversion",
        "* Generated by scripts/gen_conv_decks.py; do not edit by hand.",
        "* Whole converter on transistors: the controller as its kit cells (src/sar5_adc_gates.spice,",
        "* `make gates`), the interface buffers, sar5_core (extracted where signoff has its layout).",
        "* rst_n rises at %g T, so conversion 0 starts at 3 T. Sleep rises at %g T, in c1 of" % (RST_RISE, SLEEP_RISE),
        "* conversion 0, with the 19.2 MHz clock running throughout; the converter parks at 7 T, in",
        "* its SAR cycle. The park is checked over the window %d T .. %d T (16 whole" % (WIN0, WIN1),
        "* clocks) at the core's side of the interface buffers: trk_top high, trk_in, s4..s0,",
        "* cmp_clk and eoc low (the park of rtl/sar5_ctrl.sv: top plate clamped, inputs open).",
        "* The mean currents of vdda, vddd, vrefp and vrefn over that window come from the",
        "* transient; total_ua is the sum of their magnitudes (a reference that sinks current",
        "* counts as drawn). Sleep falls at %g T; the wake conversion starts at %d T, when" % (SLEEP_FALL, WAKE_C0),
        "* Vin jumps 25 codes up; its code, read at %g T with eoc high (and low at %g T), is held" % (WAKE_C0 + 7.5, WAKE_C0 + 6.5),
        "* against the ideal code of the wake's level, a code centre: wake_code_error = |code - ideal|.",
        "* A figure is printed only when the park and the wake's eoc are shown and the wake's code is",
        "* within %d code of the ideal (the function rows' limit); otherwise park_ok, wake_eoc_ok or" % WAKE_TOL,
        "* wake_ok reads 0 and no figure is printed, so that the sleep row fails with them.",
        "* Step control: the converter decks' (benches/stimuli.py: KLU, chgtol 0.5 fC, 5 ns cap).",
        stimuli(vsrc, top="src/sar5_adc_gates.spice", digital=dig),
        ".control",
        "set num_threads=1",
        "save i(vdda) i(vddd) i(vrp) i(vrn) v(vdda) v(d4) v(d3) v(d2) v(d1) v(d0) v(eoc)",
        "+ v(xdut.trk_top) v(xdut.trk_in) v(xdut.s4) v(xdut.s3) v(xdut.s2) v(xdut.s1) v(xdut.s0) v(xdut.cmp_clk)",
        "let tt = 52.083333e-9",
        "let w0 = " + w0,
        "let w1 = " + w1,
        "let tr = %g*tt" % (WAKE_C0 + 7.5),
        "let tb = %g*tt" % (WAKE_C0 + 6.5),
        "let tstop = %d*tt" % (WAKE_C0 + 8),
        stim.TRAN.format(tstop="$&tstop"),
        "meas tran vdd find v(vdda) at=1n",
        "meas tran ia avg i(vdda) from=$&w0 to=$&w1",
        "meas tran id avg i(vddd) from=$&w0 to=$&w1",
        "meas tran irp avg i(vrp) from=$&w0 to=$&w1",
        "meas tran irn avg i(vrn) from=$&w0 to=$&w1",
        "* the park, shown over the whole window",
    ] + PARK_WAKE_MEAS + [
        "let vdda_ua = abs(ia)*1e6",
        "let vddd_ua = abs(id)*1e6",
        "let vrefp_ua = abs(irp)*1e6",
        "let vrefn_ua = abs(irn)*1e6",
        "let total_ua = vdda_ua + vddd_ua + vrefp_ua + vrefn_ua",
        "let code = 16*(b4 gt vdd/2) + 8*(b3 gt vdd/2) + 4*(b2 gt vdd/2) + 2*(b1 gt vdd/2) + (b0 gt vdd/2)",
        "let wake_code_error = abs(code - %d)" % ideal,
        "let wake_ok = wake_code_error le %d" % WAKE_TOL,
        "let sia = -ia*1e6",
        "let sid = -id*1e6",
        "let sirp = -irp*1e6",
        "let sirn = -irn*1e6",
        'echo "# simulated: sar5_adc gate-level (controller as kit cells on transistors), sar5_core as the netlist gives it;'
        ' sleep at %g T mid-conversion, clock running, means over %d T .. %d T (16 clocks); wake at %d T after a 0.47 V jump up"'
        % (SLEEP_RISE, WIN0, WIN1, WAKE_C0),
        PARK_ECHO,
        'echo "# drawn (negative: sunk) uA: vdda $&sia, vddd $&sid, vrefp $&sirp, vrefn $&sirn"',
        'echo "# wake conversion: eoc $&beoc V at %g T and $&weoc V at %g T, code $&code, ideal %d"'
        % (WAKE_C0 + 6.5, WAKE_C0 + 7.5, ideal),
        'echo "park_ok = $&park_ok"',
        'echo "wake_eoc_ok = $&wake_eoc_ok"',
        'echo "wake_ok = $&wake_ok"',
        "if park_ok * wake_eoc_ok * wake_ok > 0",
        '  echo "total_ua = $&total_ua"',
        '  echo "vdda_ua = $&vdda_ua"',
        '  echo "vddd_ua = $&vddd_ua"',
        '  echo "vrefp_ua = $&vrefp_ua"',
        '  echo "vrefn_ua = $&vrefn_ua"',
        '  echo "wake_code_error = $&wake_code_error"',
        "end",
        "* the run's cost (tools/cost.py's line): the run spans %d clocks, conversion 0 (abandoned at" % (WAKE_C0 + 8),
        "* its c4 by the sleep) and the wake conversion, counted as two conversions",
        cost.DECK_SHELL % (2, 1),
        ".endc",
        ".end",
    ]
    return "\n".join(out) + "\n"


# The wake bench's timing (design review R17): the first conversion out of a park that began
# with every node discharged. The supplies and references ramp from 0 in RAMP, so the operating
# point is the circuit unpowered: each bootstrap's capacitor and its switches' gate at 0 V, as
# after a long sleep in which they had drained (the park with trk_in high that R17 found would
# leave them so). sleep rises with the supplies and rst_n is released at 2.25 T with sleep
# still high, so the converter stays parked (trk_in low: the bootstraps recharge) until sleep
# falls at 8.25 T; the wake conversion's c0 starts at the third rising edge after, 11 T, and
# converts code 28's centre, where a switch whose gate is not boosted conducts least (the
# planted bootstrap fault's case). Its code is read at 18.5 T with eoc high (low at 17.5 T).
WAKE_RAMP = "5n"
WAKE_RST, WAKE_SLEEP_FALL, WAKE_FIRST_C0 = 2.25, 8.25, 11
WAKE_WIN0, WAKE_WIN1 = 4, 8


def wake():
    ideal = int((WAKE_LEVEL - VREFN) // LSB)
    sup = stim.supplies()
    for old, new in (("vdda vdda 0 {vdd}", "vdda vdda 0 pwl(0 0 %s {vdd})" % WAKE_RAMP),
                     ("vddd vddd 0 {vdd}", "vddd vddd 0 pwl(0 0 %s {vdd})" % WAKE_RAMP),
                     ("vrp vrp0 0 %g" % VREFP, "vrp vrp0 0 pwl(0 0 %s %g)" % (WAKE_RAMP, VREFP)),
                     ("vrn vrn0 0 %g" % VREFN, "vrn vrn0 0 pwl(0 0 %s %g)" % (WAKE_RAMP, VREFN))):
        if old not in sup:
            raise SystemExit(f"gen_conv_decks.py: benches/stimuli.py's supply '{old}' has changed")
        sup = sup.replace(old, new)
    rst_old = "vrst rst0 0 pwl(0 0 {1.25*T} 0 {1.25*T + 0.5n} {vdd})"
    dig = stim.digital(tmode=0, tcode=0)
    if rst_old not in dig or "vslp slp0 0 0" not in dig:
        raise SystemExit("gen_conv_decks.py: benches/stimuli.py's reset or sleep source has changed")
    dig = dig.replace(rst_old, "vrst rst0 0 pwl(0 0 {%g*T} 0 {%g*T + 0.5n} {vdd})" % (WAKE_RST, WAKE_RST))
    dig = dig.replace("vslp slp0 0 0", "vslp slp0 0 pwl(0 0 %s {vdd} {%g*T} {vdd} {%g*T + 0.5n} 0)"
                      % (WAKE_RAMP, WAKE_SLEEP_FALL, WAKE_SLEEP_FALL))
    vsrc = ("* Vin: code 28's centre throughout, through the 1 kOhm source resistance\n"
            "vsrc vsrc 0 %.9f" % WAKE_LEVEL)
    net = "\n".join([
        ".include src/sar5_core.spice",
        ".include src/sar5_adc_gates.spice",
        stim.PARAM_T, "", sup, vsrc, stim.VIN_R, "", dig, stim.macro("sar5_adc")])
    out = [
        "sar5 wake: the first conversion out of a park that began with every node discharged",
        "* Generated by scripts/gen_conv_decks.py; do not edit by hand.",
        "* Whole converter on transistors: the controller as its kit cells (src/sar5_adc_gates.spice,",
        "* `make gates`), the interface buffers, sar5_core (extracted where signoff has its layout).",
        "* vdda, vddd, vrefp and vrefn ramp from 0 in %s: the operating point is the circuit" % WAKE_RAMP,
        "* unpowered, so each bootstrap's capacitor and its switches' gate start at 0 V (design",
        "* review R17: the boosted node discharged, as after a long sleep). sleep rises with the",
        "* supplies; rst_n rises at %g T with sleep high, so the converter stays parked until sleep" % WAKE_RST,
        "* falls at %g T. The park is checked over %d T .. %d T (trk_top high; trk_in, s4..s0," % (WAKE_SLEEP_FALL, WAKE_WIN0, WAKE_WIN1),
        "* cmp_clk, eoc low). The wake conversion starts at %d T and converts code %d's centre;" % (WAKE_FIRST_C0, ideal),
        "* its code, read at %g T with eoc high (and low at %g T), against that code:" % (WAKE_FIRST_C0 + 7.5, WAKE_FIRST_C0 + 6.5),
        "* wake_code_error = |code - ideal|, printed only when the park and eoc are shown.",
        "* Step control: the converter decks' (benches/stimuli.py: KLU, chgtol 0.5 fC, 5 ns cap).",
        net,
        ".control",
        "set num_threads=1",
        "save v(vdda) v(d4) v(d3) v(d2) v(d1) v(d0) v(eoc)",
        "+ v(xdut.trk_top) v(xdut.trk_in) v(xdut.s4) v(xdut.s3) v(xdut.s2) v(xdut.s1) v(xdut.s0) v(xdut.cmp_clk)",
        "let tt = 52.083333e-9",
        "let w0 = %d*tt" % WAKE_WIN0,
        "let w1 = %d*tt" % WAKE_WIN1,
        "let tr = %g*tt" % (WAKE_FIRST_C0 + 7.5),
        "let tb = %g*tt" % (WAKE_FIRST_C0 + 6.5),
        "let tstop = %d*tt" % (WAKE_FIRST_C0 + 8),
        stim.TRAN.format(tstop="$&tstop"),
        "meas tran v0 find v(vdda) at=0",
        "meas tran vdd find v(vdda) at=$&w0",
    ] + PARK_WAKE_MEAS + [
        "let start_ok = abs(v0) lt 1e-6",
        "let code = 16*(b4 gt vdd/2) + 8*(b3 gt vdd/2) + 4*(b2 gt vdd/2) + 2*(b1 gt vdd/2) + (b0 gt vdd/2)",
        "let wake_code_error = abs(code - %d)" % ideal,
        'echo "# simulated: sar5_adc gate-level (controller as kit cells on transistors), sar5_core as the netlist gives it;'
        ' powered up from 0 V with sleep high, parked %d T .. %g T, wake conversion from %d T"'
        % (WAKE_WIN0, WAKE_SLEEP_FALL, WAKE_FIRST_C0),
        PARK_ECHO,
        'echo "# wake conversion: eoc $&beoc V at %g T and $&weoc V at %g T, code $&code, ideal %d"'
        % (WAKE_FIRST_C0 + 6.5, WAKE_FIRST_C0 + 7.5, ideal),
        'echo "start_ok = $&start_ok"',
        'echo "park_ok = $&park_ok"',
        'echo "wake_eoc_ok = $&wake_eoc_ok"',
        "if start_ok * park_ok * wake_eoc_ok > 0",
        '  echo "wake_code_error = $&wake_code_error"',
        "end",
        "* the run's cost (tools/cost.py's line): %d clocks, one conversion" % (WAKE_FIRST_C0 + 8),
        cost.DECK_SHELL % (1, 1),
        ".endc",
        ".end",
    ]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    which = sys.argv[1:] or ["?"]
    if which[0] == "staircase":
        sys.stdout.write(staircase())
    elif which[0] == "steps":
        sys.stdout.write(steps())
    elif which[0] == "sine":
        sys.stdout.write(sine())
    elif which[0] == "sleep":
        sys.stdout.write(sleep())
    elif which[0] == "wake":
        sys.stdout.write(wake())
    else:
        sys.exit("usage: gen_conv_decks.py staircase|steps|sine|sleep|wake")
