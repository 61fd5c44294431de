#!/usr/bin/env python3
"""Compares one period of the sine on transistors with the model's codes for the same samples.

  python3 scripts/sine_compare.py TRANSISTOR_LOG MODEL_LOG

TRANSISTOR_LOG is the run log of benches/sine.cir (`signoff sim benches/targets.toml sine`): a
line "conversion j: vin_sampled V V, code C, ideal I, error E" for j = 0 .. 127, conversion j
sampling at 4 T + 8 T (j + 1) + 1.5 T. MODEL_LOG is the output of `benches/model.py sine128`
at the same corner: "model_conversion m C" for m = 1 .. 128, conversion m of model/tb_model.sv
sampling at the same instant as the transistors' j = m - 1 (both start converting at 4 T).

Prints one line a conversion (j, the sine's value, ideal code, transistor code, model code) and
then model_differs (conversions where the model's code is not the transistors'), the count
off by more than one, transistor_errors and model_errors (codes not the ideal one). Exits 1 on
a missing or unreadable line; it judges nothing, it records (design review R2, R11).
"""
import re
import sys

TRAN = re.compile(r"^conversion (\d+): vin_sampled ([-+0-9.eE]+) V, code (\d+), ideal (\d+), error (-?\d+)$")
MODEL = re.compile(r"^model_conversion (\d+) (\d+)$")
N = 128


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: sine_compare.py TRANSISTOR_LOG MODEL_LOG")
    tran, model = {}, {}
    for line in open(sys.argv[1], errors="replace"):
        m = TRAN.match(line.strip())
        if m:
            tran[int(m.group(1))] = (float(m.group(2)), int(m.group(3)), int(m.group(4)))
    for line in open(sys.argv[2], errors="replace"):
        m = MODEL.match(line.strip())
        if m:
            model[int(m.group(1))] = int(m.group(2))
    if sorted(tran) != list(range(N)):
        sys.exit(f"sine_compare.py: {sys.argv[1]} holds {len(tran)} of the {N} transistor conversions")
    if sorted(model) != list(range(1, N + 1)):
        sys.exit(f"sine_compare.py: {sys.argv[2]} holds {len(model)} of the {N} model conversions")
    differs = far = terr = merr = 0
    print("# j vin_sampled_V ideal transistor model")
    for j in range(N):
        v, ct, ideal = tran[j]
        cm = model[j + 1]
        differs += cm != ct
        far += abs(cm - ct) > 1
        terr += ct != ideal
        merr += cm != ideal
        print(f"{j} {v:.6f} {ideal} {ct} {cm}" + ("  differs" if cm != ct else ""))
    print(f"model_differs = {differs}")
    print(f"model_differs_by_more_than_one = {far}")
    print(f"transistor_errors = {terr}")
    print(f"model_errors = {merr}")


if __name__ == "__main__":
    main()
