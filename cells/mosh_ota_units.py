#!/usr/bin/env python3
"""Type out the repeated unit devices of mosh_ota.spice (tail, folding sinks, PMOS cascodes, branch sources).

The rest of mosh_ota.spice is hand-written; the unit groups there are this script's output,
pasted in place. Run it and compare after changing a unit or a count.
"""

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def unit(name, drain, gate, source, body, model, w, l):
    ad = round(w * 0.29, 4)
    pd = round(2 * (w + 0.29), 4)
    return (f"{name} {drain} {gate} {source} {body} {model} w={w:g} l={l:g} "
            f"ad={ad:g} as={ad:g} pd={pd:g} ps={pd:g}")


def group(prefix, count, drain, gate, source, body, model, w, l):
    return [unit(f"{prefix}{k}", drain, gate, source, body, model, w, l) for k in range(1, count + 1)]


def main():
    blocks = [
        group("xtail", 24, "TAIL", "VBP", "VDD", "VDD", PFET, 1, 3),
        group("xsinkp", 6, "FOLDP", "VBN", "VSS", "VSS", NFET, 1, 5),
        group("xsinkn", 6, "FOLDN", "VBN", "VSS", "VSS", NFET, 1, 5),
        group("xpcasp", 6, "OUTP", "VBPC", "SRCP", "VDD", PFET, 16, 1),
        group("xpcasn", 6, "OUTN", "VBPC", "SRCN", "VDD", PFET, 16, 1),
        group("xsrcp", 6, "SRCP", "CMC", "VDD", "VDD", PFET, 2.5, 2),
        group("xsrcn", 6, "SRCN", "CMC", "VDD", "VDD", PFET, 2.5, 2),
    ]
    print("\n\n".join("\n".join(lines) for lines in blocks))


if __name__ == "__main__":
    main()
