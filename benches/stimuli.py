"""The stimuli that every deck of the whole converter shares (architecture section 5).

  supplies()          vdda and vddd at {vdd}, vss, vrefp and vrefn through 50 Ohm each
  VIN_R               the 1 kOhm source resistance from each deck's own ideal source vsrc to vin
  digital(tm, tcode)  clk, rst_n, sleep, tmode and tcode[4:0] as {vdd} pulses or levels with
                      0.5 ns edges, each through 50 Ohm
  macro(subckt)       the macro instance on the pins, and 5 fF on every output pin
  TRAN                the step control and transient command of every converter deck
                      (format it with tstop); TRAN_STEERED the same for the searches, which
                      pause and resume their transient

  log_failure(text)   the first line of an ngspice log that voids its run (an error, a
                      time step too small, or d_cosim's "XSPICE time is behind vtime", which
                      signoff's own log check does not catch: doc/failures.md F21), or None

The decks typed out by scripts/gen_conv_decks.py (staircase, steps, sine) and the transition
searches of benches/search.py take them from here, so that the converter sees the same
sources and loads in each. Each deck adds its own includes, Vin source, saves and readings.
"""
import re

VREFN, VREFP = 0.6, 1.2
LSB = (VREFP - VREFN) / 32
# the clock period as the decks type it: 19.2 MHz, 8 digits
T_TEXT = "52.083333n"
T = 52.083333e-9
PARAM_T = f".param T={T_TEXT}"

# The transient of every converter deck, typed into its .control section. trtol=1 comes with
# the sign-off's header (soarcode.toml, [spice]); the step at the clock edges is set by chgtol
# alone (trtol 1, 2 and 7 gave the same time points). Here chgtol is 0.5 fC, against the
# header's 0.1 fC and ngspice's default 10 fC, with KLU and a 5 ns step cap over a 0.5 ns print
# step: about half of a conversion's CPU (10.1 -> 5.2 s at tt), the staircase's 64 codes
# unchanged at tt, ss_cold and ff_hot and every transition within 0.001 LSB (runs/
# conversion_cpu.txt). chgtol=1e-15 was not taken: d_cosim then found the controller ahead of
# the analog time ("XSPICE time is behind vtime") in the staircase and the bisections.
STEP = "chgtol=5e-16"
TRAN_CMD = "tran 0.5n {tstop} 0 5n"
TRAN = f"option klu {STEP}\n{TRAN_CMD}"
# The same control for the searches of benches/search.py, which pause and resume their
# transient (stop when, resume), on ngspice's default sparse solver: with KLU a pause ended in
# "doAnalyses: Too many iterations without convergence", and in two of six searches the vectors
# read at that pause were the operating point's, not the pause's (doc/failures.md F20).
TRAN_STEERED = f"option {STEP}\n{TRAN_CMD}"

VIN_R = "rsrc vsrc vin 1k"

PINS = ("vin vrefp vrefn clk rst_n sleep tmode tcode4 tcode3 tcode2 tcode1 tcode0\n"
        "+ d4 d3 d2 d1 d0 eoc tcmp vdda vddd vss")
# each output pin and the name of its load capacitor
LOADS = (("d4", "cld4"), ("d3", "cld3"), ("d2", "cld2"), ("d1", "cld1"), ("d0", "cld0"),
         ("eoc", "cleoc"), ("tcmp", "cltc"))


def supplies():
    return f"""\
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vss vss 0 0
vrp vrp0 0 {VREFP:g}
rrp vrp0 vrefp 50
vrn vrn0 0 {VREFN:g}
rrn vrn0 vrefn 50
"""


def digital(tmode=0, tcode=0):
    """clk from 0, rst_n released at 1.25 T, sleep low, tmode and tcode held; each pin
    through 50 Ohm. The tcode pins tie to one low source (and one high source if a bit is 1)."""
    if tmode not in (0, 1) or not 0 <= tcode <= 31:
        raise ValueError(f"tmode {tmode}, tcode {tcode}")
    text = """\
vclk clk0 0 pulse(0 {vdd} 0 0.5n 0.5n {T/2 - 0.5n} {T})
rclk clk0 clk 50
vrst rst0 0 pwl(0 0 {1.25*T} 0 {1.25*T + 0.5n} {vdd})
rrst rst0 rst_n 50
vslp slp0 0 0
rslp slp0 sleep 50
"""
    text += "vtm tm0 0 {vdd}\n" if tmode else "vtm tm0 0 0\n"
    text += "rtm tm0 tmode 50\n"
    bits = [(tcode >> k) & 1 for k in (4, 3, 2, 1, 0)]
    if 0 in bits:
        text += "vtc tc0 0 0\n"
    if 1 in bits:
        text += "vtch tch 0 {vdd}\n"
    for k, b in zip((4, 3, 2, 1, 0), bits):
        text += f"rtc{k} {'tch' if b else 'tc0'} tcode{k} 50\n"
    return text


def macro(subckt="sar5_adc"):
    """The macro on the pins (or a stand-in with the same pins), and the output pins' loads."""
    return f"xdut {PINS} {subckt}\n" + \
        "* the next stage: each output pin loads 5 fF (a kit gate input and a short wire)\n" + \
        "".join(f"{c} {p} 0 5f\n" for p, c in LOADS)


LOG_FAILED = re.compile(r"^\s*Error\b|\berror:|XSPICE time is behind vtime|timestep too small", re.I)


def log_failure(text):
    """The first line of an ngspice log that voids its run, or None: a command bench gives no
    figure from such a run."""
    for line in text.splitlines():
        if LOG_FAILED.search(line):
            return line.strip()
    return None
