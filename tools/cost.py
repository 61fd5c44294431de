"""The cost line that every command bench of the sign-off prints once a run (a comment, which
signoff does not judge), read back by scripts/ci_budget.py:

    # cost conversions=N transients=M cpu_s=X

conversions: whole-converter conversions on transistors in the run; transients: block
transients (ngspice `tran` runs) beside them; cpu_s: the CPU of the bench's own process and of
every child it has waited for (ngspice, Icarus, the tools), from getrusage.
"""
import resource

# A plain deck prints the same line from its .control section through ngspice's `shell`: a child
# of that shell reads ngspice's own CPU from /proc (utime + stime of every thread, d_cosim's
# Icarus included). ngspice would substitute a `$` in the line, so none is used. Typed into
# the decks as DECK_SHELL % (conversions, transients).
DECK_SHELL = ("shell python3 -c \"import os; st = lambda p: open('/proc/%%d/stat' %% p).read().rsplit(') ', 1); "
              "a = st(os.getppid()); n = a if a[0].endswith('(ngspice') else st(int(a[1].split()[1])); "
              "assert n[0].endswith('(ngspice'); f = n[1].split(); "
              "print('# cost conversions=%d transients=%d cpu_s=%%.1f' %% ((int(f[11]) + int(f[12])) / "
              "os.sysconf('SC_CLK_TCK')))\"")


def cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def line(conversions, transients):
    if conversions < 0 or transients < 0:
        raise ValueError("a cost is never negative")
    return f"# cost conversions={int(conversions)} transients={int(transients)} cpu_s={cpu_s():.1f}"
