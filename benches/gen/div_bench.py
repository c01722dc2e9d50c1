import re, sys

netlist, template, out = sys.argv[1:4]
pairs_ce, pairs_eb = [], []
for line in open(netlist):
    fields = line.split()
    if len(fields) >= 6 and fields[5] == "npn13G2":
        c, b, e = fields[1:4]
        if (c, e) not in pairs_ce:
            pairs_ce.append((c, e))
        if (e, b) not in pairs_eb and b != c:
            pairs_eb.append((e, b))


def node(n):
    if n == "VSS":
        return "0"
    if n in ("VDDA", "VDDD", "inp", "inn", "ib_div"):
        return f"v({n.lower() if n.startswith('VDD') else n})"
    return f"v(xdut.{n})"


lines = []
for c, e in pairs_ce:
    lines.append(f"let x = vecmax({node(c)} - {node(e)})")
    lines.append("let vce_max = vce_max + pos(x - vce_max) * (x - vce_max)")
for e, b in pairs_eb:
    lines.append(f"let x = vecmax({node(e)} - {node(b)})")
    lines.append("let vbe_rev_max = vbe_rev_max + pos(x - vbe_rev_max) * (x - vbe_rev_max)")
text = open(template).read().replace("@NPN_STRESS@", "\n".join(lines))
open(out, "w").write(text.replace("\n", "\n* Written by benches/gen/div_bench.py from benches/gen/div_template.sp\n", 1))
print(len(pairs_ce), len(pairs_eb))
