# Capacitances of the drawn sampling core from its extraction (doc/layout.md explains each figure)
import re
import sys
from collections import defaultdict

CAREA = 2.0e-15         # F/um2, camimc at typical
CPERIM = 0.19e-15       # F/um, cpmimc at typical
DW = -0.025             # um, m3_dw at typical

SIDES = {"P": ("SUMP", "BPP", "OUTP", "OUTN", "BPN"),
         "N": ("SUMN", "BPN", "OUTN", "OUTP", "BPP")}
BOOT = ("GATE", "BOOTT", "BOOTB", "PASSG")


def mim(w, l):
    wc, lc = w + DW, l + DW
    return CAREA * wc * lc + CPERIM * 2 * (wc + lc)


def read(path):
    """Parallel MIM capacitance and wiring capacitance between each pair of nets."""
    caps = defaultdict(float)
    mims = defaultdict(float)
    units = defaultdict(int)
    try:
        text = open(path).read().splitlines()
    except OSError as e:
        sys.exit(f"{path}: {e.strerror}; run signoff extract first, no figure")
    for line in text:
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


def wiring(caps, node, skip=()):
    return sum(v for (a, b), v in caps.items() if node in (a, b) and not {a, b} & set(skip))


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
        boot = [(net + side, mims.get(("BOOTT" + side, "BOOTB" + side), 0.0)) for net in BOOT]
        if boot[0][0] in {n for pair in caps for n in pair}:
            listed = ", ".join(f"{net} {1e15 * wiring(caps, net):.1f}" for net, _ in boot)
            print(f"  bootstrap: Cb {1e15 * boot[0][1]:.1f} fF; wiring {listed} fF")
    print(f"SUMP to SUMN: {1e15 * c(caps, 'SUMP', 'SUMN'):.1f} fF;"
          f" BPP to BPN: {1e15 * c(caps, 'BPP', 'BPN'):.1f} fF;"
          f" PH1E to VCMI: {1e15 * c(caps, 'PH1E', 'VCMI'):.2f} fF")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/mosh_sampler.spice")
