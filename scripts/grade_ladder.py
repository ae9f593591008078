# ----------------------------------------------------------------------------
# grade_ladder.py   MIM ladder of tb_divider from its extracted loads
# ----------------------------------------------------------------------------
# Usage: python3 scripts/grade_ladder.py [build/extracted/tb_divider.spice]
#
# On a rail ramp every node of an ideal divider moves at its own ratio of
# the ramp. Each tap's load current (its extracted capacitance to every other
# net and the string's own capacitance, with the load of the nodes inside a
# segment shared between its two taps as a resistor string shares it) must
# then be supplied by the difference of the MIM elements above and below it,
# so element n is element n + 1 plus 5 times the load at tap n, in pF per
# unit of ramp. The bottom element sets the scale.
import math
import re
import sys

# ============================================================================
# Kit values at tt
# ============================================================================
MIM_AREA = 2.00e-3          # pF/um2, camimc
MIM_PERIMETER = 0.19e-3     # pF/um, cpmimc
UNITS_AN_ELEMENT = 8
BOTTOM_ELEMENT_PF = 4.0

# res_high_po: poly over field oxide, half of the body at each end
UNIT_L, UNIT_W = 665.0, 1.409
POLY_PF_UM2 = 1.06e-4
END_PF = 0.5 * UNIT_W * (UNIT_L + 2.08) * POLY_PF_UM2

# ============================================================================
# Ratios of the nets
# ============================================================================
TAPS = ["vhv", "tap1", "tap2", "tap3", "fb", "vss"]
ratio = {net: (5 - index) / 5.0 for index, net in enumerate(TAPS)}
position = {}
for segment in range(1, 6):
    for step in range(1, 4):
        net = "unit%d_%d" % (segment, step)
        ratio[net] = ratio[TAPS[segment - 1]] - step / 20.0
        # share of its load drawn from the lower tap
        position[net] = (segment, 1.0 - (4 - step) / 4.0)

# ============================================================================
# Extracted capacitance
# ============================================================================
path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/tb_divider.spice"
pairs = {}
for line in open(path):
    fields = line.split()
    if not fields or not re.match(r"^C", fields[0]):
        continue
    a, b, value = fields[1], fields[2], float(fields[3]) * 1e12
    for net in (a, b):
        if net not in ratio:
            sys.exit("grade_ladder: net %s has no ratio" % net)
    pairs[(a, b)] = pairs.get((a, b), 0.0) + value

load = {net: 0.0 for net in ratio}
to_vss = {net: 0.0 for net in ratio}
for (a, b), value in pairs.items():
    load[a] += value * (ratio[a] - ratio[b])
    load[b] += value * (ratio[b] - ratio[a])
    if b == "vss":
        to_vss[a] += value
    if a == "vss":
        to_vss[b] += value

# string: two unit ends on every tap and inner node
for net in list(load):
    if net not in ("vhv", "vss"):
        load[net] += 2 * END_PF * ratio[net]

tap_load = {net: load[net] for net in TAPS[1:5]}
for net, (segment, lower_share) in position.items():
    upper, lower = TAPS[segment - 1], TAPS[segment]
    if lower in tap_load:
        tap_load[lower] += lower_share * load[net]
    if upper in tap_load:
        tap_load[upper] += (1.0 - lower_share) * load[net]

# ============================================================================
# Grading
# ============================================================================
def side(total_pf):
    unit = total_pf / UNITS_AN_ELEMENT
    a, b = MIM_AREA, 4 * MIM_PERIMETER
    return (-b + math.sqrt(b * b + 4 * a * unit)) / (2 * a)

print("tap   to_vss_fF  load_fF")
for net in TAPS[1:5]:
    print("%-5s %9.1f %8.1f" % (net, to_vss[net] * 1e3, tap_load[net] / ratio[net] * 1e3))
for (a, b), value in sorted(pairs.items()):
    if a in TAPS and b in TAPS and value > 0.01:
        print("coupling %s %s %.1f fF" % (a, b, value * 1e3))

element = {5: BOTTOM_ELEMENT_PF}
for n in range(4, 0, -1):
    element[n] = element[n + 1] + 5 * tap_load[TAPS[n]]
print("element  pF     side_um")
for n in range(1, 6):
    print("C%d %10.3f %8.2f" % (n, element[n], side(element[n])))
