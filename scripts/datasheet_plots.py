#!/usr/bin/env python3
"""The datasheet's plots (doc/*.png), from the records of model and transistor runs.

  python3 scripts/datasheet_plots.py --run NAME --lin LIN.csv --fft FFT.csv --ramp RAMP.txt
                                     [--staircase STAIRCASE.txt] --out DIR

  LIN.csv        tools/lin.py --csv of a model run: k, T_k, DNL_k, INL_k
  FFT.csv        tools/fft.py --csv of the same run: bin, dBFS
  RAMP.txt       the model's fine-ramp record (tools/lin.py's format)
  STAIRCASE.txt  optional: a staircase record of the transistors (tools/staircase.py's format 2)
  NAME           the run that made them, printed under each plot

Writes DIR/sar5_dnl_inl.png, DIR/sar5_spectrum.png and DIR/sar5_transfer.png, each about
700 px wide. Needs matplotlib (and numpy); the plots are committed with this generator.
"""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import staircase as stair  # noqa: E402

VREFN, VREFP = 0.6, 1.2
LSB = (VREFP - VREFN) / 32


def read_csv(path, ncol):
    rows = []
    for line in open(path):
        f = line.strip().split(",")
        if len(f) == ncol and f[0].lstrip("-").isdigit():
            rows.append([float(x) if x else float("nan") for x in f])
    if not rows:
        sys.exit(f"datasheet_plots.py: no data rows in {path}")
    return list(zip(*rows))


def read_ramp(path):
    vin, code = [], []
    for line in open(path):
        f = line.split()
        if len(f) == 2 and len(f[1]) == 5 and set(f[1]) <= {"0", "1"}:
            vin.append(float(f[0]))
            code.append(int(f[1], 2))
    if not vin:
        sys.exit(f"datasheet_plots.py: no points in {path}")
    return vin, code


def footer(fig, run):
    fig.text(0.01, 0.01, run, fontsize=7, color="0.35")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", required=True)
    ap.add_argument("--lin", required=True)
    ap.add_argument("--fft", required=True)
    ap.add_argument("--ramp", required=True)
    ap.add_argument("--staircase")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()

    k, _, dnl, inl = read_csv(a.lin, 4)
    fig, ax = plt.subplots(2, 1, figsize=(7, 4.6), dpi=100, sharex=True)
    ax[0].bar(k[:30], dnl[:30], width=0.6, color="tab:blue")
    ax[0].set_ylabel("DNL (LSB)")
    ax[1].plot(k, inl, "o-", ms=3, color="tab:red")
    ax[1].set_ylabel("INL (LSB)")
    ax[1].set_xlabel("code k (transition k-1 -> k)")
    for x in ax:
        x.axhline(0.5, ls="--", lw=0.8, color="0.5")
        x.axhline(-0.5, ls="--", lw=0.8, color="0.5")
        x.set_ylim(-0.6, 0.6)
        x.grid(alpha=0.3)
    ax[0].set_title("sar5: DNL and INL, terminal-based, fine ramp of 64 points an LSB (model)", fontsize=9)
    footer(fig, a.run)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(os.path.join(a.out, "sar5_dnl_inl.png"))

    b, p = read_csv(a.fft, 2)
    fs = 2.4
    fig, ax = plt.subplots(figsize=(7, 3.4), dpi=100)
    n = 2 * len(b)
    ax.plot([x * fs / n for x in b], p, lw=0.7)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBFS")
    ax.set_ylim(-100, 5)
    ax.set_xlim(0, fs / 2)
    ax.grid(alpha=0.3)
    ax.set_title("sar5: 581.25 kHz at -0.5 dBFS, 2.4 MS/s, 4096 samples, no window (model)", fontsize=9)
    footer(fig, a.run)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(os.path.join(a.out, "sar5_spectrum.png"))

    vin, code = read_ramp(a.ramp)
    fig, ax = plt.subplots(figsize=(7, 4.2), dpi=100)
    ax.step(vin, code, where="post", lw=0.9, label="model, fine ramp")
    ideal = [min(31, max(0, int((v - VREFN) // LSB))) for v in vin]
    ax.plot(vin, ideal, lw=0.6, ls="--", color="0.5", label="ideal")
    if a.staircase:
        rec = stair.load(a.staircase)
        xs = [s.vin for s in rec.steps]
        ys = stair.codes_of(rec)
        ax.plot(xs, ys, "o", ms=3, color="tab:red", label="transistors, staircase")
    ax.set_xlabel("Vin (V)")
    ax.set_ylabel("code")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper left")
    ax.set_title("sar5: transfer, Vrefn 0.6 V, Vrefp 1.2 V", fontsize=9)
    footer(fig, a.run)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(os.path.join(a.out, "sar5_transfer.png"))


if __name__ == "__main__":
    main()
