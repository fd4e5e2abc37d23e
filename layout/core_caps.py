"""Capacitances of the drawn sampling core, read from its extraction.

Run as `python3 layout/core_caps.py [build/extracted/mosh_sampler.spice]` after
`signoff extract signoff/core.toml mosh_sampler`. Prints, for each side:
  - Cs: the MIM units' nominal capacitance (kit model at typical: 2 fF/um2 over the
    area and 0.19 fF/um over the perimeter, each side 0.025 um short of the drawn
    capm) plus the extracted plate-to-plate wiring in parallel with them;
  - the wiring capacitance at SUMx and at BPx, net by net;
  - the direct coupling of SUMx to its own output, C_same, and to the other side's
    output, C_cross, and the gain term they give, -(C_same - C_cross)/Cs: in track both
    outputs sit together at the output common mode (S4), in hold they carry the held
    signal, so that charge is not sampled and the loop does not divide it down;
  - apart from them, SUMx to the other side's bottom plate, C_xbp. That plate is on the
    other input in track and on the other output in hold, so C_xbp samples the input as
    Cs does with the other sign: it cancels in the held output and gives no gain term,
    and only lowers beta, to (Cs - C_xbp)/(Cs + C_xbp + C_SUMx).
"""
import re
import sys
from collections import defaultdict

CAREA = 2.0e-15         # F/um2, camimc at typical
CPERIM = 0.19e-15       # F/um, cpmimc at typical
DW = -0.025             # um, m3_dw at typical

SIDES = {"P": ("SUMP", "BPP", "OUTP", "OUTN", "BPN"),
         "N": ("SUMN", "BPN", "OUTN", "OUTP", "BPP")}


def mim(w, l):
    wc, lc = w + DW, l + DW
    return CAREA * wc * lc + CPERIM * 2 * (wc + lc)


def read(path):
    """Parallel MIM capacitance and wiring capacitance between each pair of nets."""
    caps = defaultdict(float)
    mims = defaultdict(float)
    units = defaultdict(int)
    for line in open(path):
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0][0] in "Cc" and len(f) >= 4:
            a, b = sorted((f[1].upper(), f[2].upper()))
            caps[(a, b)] += float(f[3])
        elif len(f) >= 4 and f[3] == "sky130_fd_pr__cap_mim_m3_1":
            size = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
            top, bottom = f[1].upper(), f[2].upper()
            if top == bottom:
                continue            # a dummy with both plates on one net
            mims[(top, bottom)] += mim(float(size["w"]), float(size["l"]))
            units[(top, bottom)] += 1
    if not mims:
        sys.exit(f"{path}: no MIM capacitor found; no figure")
    return caps, mims, units


def c(caps, a, b):
    return caps.get(tuple(sorted((a, b))), 0.0)


def main(path):
    caps, mims, units = read(path)
    for side, (s, bp, out, other_out, other_bp) in SIDES.items():
        if (s, bp) not in mims:
            sys.exit(f"{path}: no MIM from {s} to {bp}; no figure")
        cs_mim = mims[(s, bp)]
        cs = cs_mim + c(caps, s, bp)
        c_same = c(caps, s, out)
        c_cross = c(caps, s, other_out)
        c_xbp = c(caps, s, other_bp)
        print(f"side {side}: {units[(s, bp)]} MIM units, {1e15 * cs_mim:.1f} fF;"
              f" with {1e15 * c(caps, s, bp):.1f} fF of plate wiring, Cs = {1e15 * cs:.1f} fF")
        for node in (s, bp):
            nets = sorted(((v, n) for (a, n2), v in caps.items()
                           for n in [n2 if a == node else a if n2 == node else None]
                           if n is not None), reverse=True)
            total = sum(v for v, n in nets if n not in (s, bp))
            listed = ", ".join(f"{n} {1e15 * v:.2f}" for v, n in nets if n not in (s, bp))
            print(f"  wiring at {node} besides Cs: {1e15 * total:.1f} fF ({listed})")
        print(f"  C_same ({s} to {out}) = {1e15 * c_same:.3f} fF;"
              f" C_cross ({s} to {other_out}) = {1e15 * c_cross:.3f} fF")
        print(f"  C_xbp ({s} to {other_bp}, sampled like Cs, no gain term) = {1e15 * c_xbp:.3f} fF")
        print(f"  gain term -(C_same - C_cross)/Cs = {-100 * (c_same - c_cross) / cs + 0.0:+.4f} %")
    print(f"SUMP to SUMN: {1e15 * c(caps, 'SUMP', 'SUMN'):.1f} fF;"
          f" BPP to BPN: {1e15 * c(caps, 'BPP', 'BPN'):.1f} fF")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/mosh_sampler.spice")
