#!/usr/bin/env python3
"""Solve the tap string of reckon-droop and write cells/tap_string.sp (or argv[1]).

Tap k (k = 0..18) must sit at r_k = 0.35/(0.80 + 0.02k) of VSENSE: T0 to T15 are the trip
points, T16 to T18 the release points of the hysteresis (TAP 15 with HYST 1 to 3). Every
resistor is one rppd unit, so the unit's heads and sheet resistance scale all
branches alike and the ratios depend only on how the units are connected.
Each section between two neighbouring taps is j units in series plus at most
one series-parallel group of up to GROUP_MAX units. A dynamic programme over
the taps, from VSS up, keeps every tap within TOL of its ratio and finds the
fewest units; the string total, in units, is scanned over SCAN.

Seven taps (NODES) are compensated nodes: each has an anchor, cap_cmim from the node to
VSENSE and to VSS at its ratio, and neighbouring nodes share a section plate, so a rail
step moves every node at once by its ratio and a selected tap between two nodes reaches
VTAP through at most 0.69 kOhm. The anchors are sized so that each node sees 20 times
the largest selected load to AC ground at bcs, by nodal analysis of the plates.

CMIM LEDGER, plate area (um2) and typical capacitance, from the committed netlists:
  a channel's string (this script)      38,979   58.5 pF  20 plates: 7 anchors, 6 sections
  a channel's VREF filter (vref_filter) 13,456   20.2 pF  4 plates
  a channel's speed-up plate            100      0.15 pF  droop_detector, rail to VTAP
  channel A's bias (bias: VBP, VBP2, IBIAS)  2,329   3.5 pF
  channel B's bias (bias2: VBP, VBP2)       997   1.5 pF
  the macro, two channels               108,396  163 pF   62 % of the 174,800 um2 of MIM that
                                                          the kit recommends for a whole chip
With the two cores (9,550 um2), the muxes, the decode (about 40 x 80 um) and the bias devices
beside the plates (the rppd rows sit under them), about 0.123 mm2 before MIM clearances, straps
and routing, against the macro's 0.15 mm2 target.

Standard library only; the output depends on nothing but the constants here.
"""
import bisect
import math
import os
import sys
from fractions import Fraction as F

NTAP = 19
RATIO = [F(35, 100) / (F(80, 100) + F(2, 100) * k) for k in range(NTAP)]
TOL = 1e-4                 # ratio window per tap while solving
GROUP_MAX = 9              # units in the one series-parallel group of a section
SCAN = [F(7500 + 5 * i, 100) for i in range(101)]   # string total: 75 .. 80 units
KEEP = 300                 # partial strings kept per tap, fewest units first

# UNIT: rppd, kit symbol value 70e-6/w + 260*l/(w + 6e-9) Ohm (typical)
W_UM = 2.0                 # heads 70e-6/w: 35 Ohm of the unit
R_TOTAL = 100e3            # 13.2 uA at 1.32 V typical; 14.8 uA measured at ff_cold (bcs, -40 C)
# rppd body capacitance per unit end, kit model: 0.09 fF/um2 on half the
# area with heads, 0.025 fF/um on the length with heads plus the width
L_HEAD_UM = 0.86

# LOADS, from .op runs of tap_mux with bias and core at VTAP = 0.35 V, TAP 15
# selected: XMPA1 + XMPA2 cgg 320 fF, mux on VTAP 60 fF, mux on T15 5 fF,
# core wire estimate 10 fF: 395 fF (tt, fast mode); 271 to 411 fF over the
# four corners and both modes. An off mux gate puts 3 fF on each other tap.
C_LOAD = 395e-15
C_LOAD_MAX = 411e-15
C_TAP = 3e-15
NODES = (0, 3, 6, 9, 12, 15, 17)  # compensated nodes: R_th at most 0.69 kOhm for the trip
                           # taps (T1), 0.52 kOhm for the release taps (T18)
C_SECTION = 4.5e-12        # cap_cmim between neighbouring nodes, typical. A section plate costs
                           # the rail little charge (neighbours move nearly alike), so it stiffens
                           # the nodes for less VSENSE load than anchors alone. Anchors only put
                           # 23 pF of C_up on VSENSE: behind the benches' 10 Ohm the pin settled
                           # in 0.2 ns and TAP 15 took 3.65 ns at ss_hot (all of the load in the
                           # balance, no speed-up plate). With the speed-up plate of
                           # droop_detector.sp, at ss_hot: 3 pF 3.18 ns, 4.5 pF 3.17, 7 pF 3.16 ns
                           # at TAP 15, modes_settle_fast 3.89, 3.86 and 3.82 ns, for 37,400, 39,000
                           # and 44,500 um2 of plates (taps and modes_speed benches)
LOAD_IN_BALANCE = 0.0      # share of the selected load counted in each node's balance. Counted
                           # in full, the six unselected nodes step 4 % long, and that charge
                           # leaves the string through its 56 and 30 kOhm ends in about a
                           # microsecond, so the selected tap drifts 1.4 mV by the next edge:
                           # TAP 15 at ss_hot 3.67 ns with all of it, 3.51 with 0.15, 3.48 with
                           # none (taps bench, slower edge, 4.5 pF sections, no speed-up plate)
C_NODE_OVER_LOAD = 20.0    # capacitance at a node to AC ground, load left out, cap_cmim at bcs,
                           # over C_LOAD_MAX

# CAP_CMIM, typical: 1.5 fF/um2 plus 0.04 fF/um of edge; square plates
CMIM_AREA = 1.5e-15
CMIM_EDGE = 0.04e-15
CMIM_SIDE_MAX = 60.0
CMIM_BCS = 0.9             # cap_bcs over cap_typ


def sp_groups(nmax):
    """Cheapest series-parallel group (units, tree) for each value up to nmax units."""
    by_n = {1: {F(1): 'u'}}
    best = {F(1): (1, 'u')}
    for n in range(2, nmax + 1):
        found = {}
        for i in range(1, n // 2 + 1):
            for a in sorted(by_n[i]):
                for b in sorted(by_n[n - i]):
                    ta, tb = by_n[i][a], by_n[n - i][b]
                    found.setdefault(a + b, ('+', ta, tb))
                    found.setdefault(a * b / (a + b), ('|', ta, tb))
        by_n[n] = found
        for v in sorted(found):
            best.setdefault(v, (n, found[v]))
    return best


GROUPS = sp_groups(GROUP_MAX)
GVAL = sorted(GROUPS)
GFLT = [float(v) for v in GVAL]


def sections(lo, hi):
    """Section values in [lo, hi]: (units, value, j series, group), one per value."""
    out = {}
    for j in range(math.floor(hi), max(0, math.floor(lo) - GROUP_MAX) - 1, -1):
        if j > 0 and lo <= j <= hi:
            out.setdefault(F(j), (j, F(j), j, None))
        for g in GVAL[bisect.bisect_left(GFLT, lo - j):bisect.bisect_right(GFLT, hi - j)]:
            n = j + GROUPS[g][0]
            if j + g not in out or out[j + g][0] > n:
                out[j + g] = (n, j + g, j, g)
    return [out[v] for v in sorted(out)]


def solve(total):
    """Fewest units, then least error, with all taps within TOL; None if none."""
    states = {F(0): (0, None, None)}
    layers = []
    for k in list(range(NTAP - 1, -1, -1)) + [None]:       # T18 .. T0, then VSENSE
        r = RATIO[-1] if k is None else RATIO[k]
        aim = float(total if k is None else r * total)
        tol = TOL * float(r * total)
        new = {}
        for pos in sorted(states):
            units = states[pos][0]
            for n, v, j, g in sections(aim - tol - float(pos), aim + tol - float(pos)):
                if pos + v not in new or new[pos + v][0] > units + n:
                    new[pos + v] = (units + n, pos, (j, g))
        if not new:
            return None
        new = dict(sorted(new.items(), key=lambda kv: (kv[1][0], kv[0]))[:KEEP])
        layers.append(new)
        states = new
    best = None
    for end in sorted(states):
        secs, pos = [], end
        for layer in reversed(layers):
            secs.append(layer[pos][2])
            pos = layer[pos][1]
        secs.reverse()                                      # VSS-T18, ..., T0-VSENSE
        taps = [sum(j + (g or 0) for j, g in secs[:i + 1]) for i in range(NTAP)]
        err = max(abs(float(taps[NTAP - 1 - k] / end / RATIO[k]) - 1) for k in range(NTAP))
        if best is None or (states[end][0], err) < best[:2]:
            best = (states[end][0], err, end, secs, taps)
    return best


def plates(need):
    """Equal square cap_cmim plates for a capacitance (F), each at most CMIM_SIDE_MAX a side:
    (count, side in um, capacitance reached), typical."""
    count = 1
    while CMIM_AREA * CMIM_SIDE_MAX ** 2 + 4 * CMIM_EDGE * CMIM_SIDE_MAX < need / count:
        count += 1
    side = round((-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * need / count)) / (2 * CMIM_AREA), 2)
    return count, side, count * (CMIM_AREA * side * side + 4 * CMIM_EDGE * side)


def invert(mat):
    """Inverse of a small square matrix by Gauss-Jordan elimination with partial pivoting."""
    size = len(mat)
    aug = [list(row) + [1.0 if i == j else 0.0 for j in range(size)] for i, row in enumerate(mat)]
    for col in range(size):
        piv = max(range(col, size), key=lambda r: abs(aug[r][col]))
        aug[col], aug[piv] = aug[piv], aug[col]
        lead = aug[col][col]
        aug[col] = [v / lead for v in aug[col]]
        for r in range(size):
            if r != col and aug[r][col] != 0.0:
                f = aug[r][col]
                aug[r] = [v - f * w for v, w in zip(aug[r], aug[col])]
    return [row[size:] for row in aug]


def value(t):
    if t == 'u':
        return F(1)
    a, b = value(t[1]), value(t[2])
    return a + b if t[0] == '+' else a * b / (a + b)


def text(t):
    return t if t == 'u' else '(%s%s%s)' % (text(t[1]), t[0], text(t[2]))


def main():
    best = None
    for total in SCAN:
        res = solve(total)
        if res and (best is None or res[:2] < best[:2]):
            best = res
    units, err, total, secs, taps = best

    r_unit = R_TOTAL / float(total)
    l_um = round((r_unit - 70.0 / W_UM) * (W_UM + 0.006) / 260.0, 2)
    r_unit = 70.0 / W_UM + 260.0 * l_um / (W_UM + 0.006)
    c_end = (0.09 * 0.5 * (l_um + L_HEAD_UM) * W_UM + 0.025 * (l_um + L_HEAD_UM + W_UM)) * 1e-15
    unit = 'rppd w=%gu l=%gu b=0' % (W_UM, l_um)

    names = ['VSS'] + ['T%d' % k for k in range(NTAP - 1, -1, -1)] + ['VSENSE']
    pos = dict(zip(names, [F(0)] + taps + [total]))      # node -> units above VSS
    cap = {}                                              # node -> capacitance to VSS
    body = []

    def unit_r(a, b):
        body.append('XR%d %s %s VSS %s' % (sum(l.startswith('XR') for l in body) + 1, a, b, unit))
        for n in (a, b):
            cap[n] = cap.get(n, 0.0) + c_end

    def group(t, a, b, tag):
        """Group t from node a down to node b; inner nodes named tag_1, tag_2, ..."""
        if t == 'u':
            unit_r(a, b)
        elif t[0] == '|':
            group(t[1], a, b, tag)
            group(t[2], a, b, tag)
        else:
            node = '%s_%d' % (tag, len([n for n in pos if n.startswith(tag + '_')]) + 1)
            pos[node] = pos[a] - (pos[a] - pos[b]) * value(t[1]) / value(t)
            group(t[1], a, node, tag)
            group(t[2], node, b, tag)

    listing = []
    for i in range(NTAP, -1, -1):                         # from the top down
        a, b = names[i + 1], names[i]
        j, g = secs[i]
        tag = 'N' + b
        start = len(body)
        node = a
        for s in range(j):
            nxt = b if (s == j - 1 and g is None) else '%s_%d' % (tag, s + 1)
            pos.setdefault(nxt, pos[node] - 1)
            unit_r(node, nxt)
            node = nxt
        if g is not None:
            group(GROUPS[g][1], node, b, tag)
        how = ' + '.join(([('%d in series' % j)] if j else []) + ([text(GROUPS[g][1])] if g else []))
        listing.append('')
        listing.append('* %s to %s: %d units, %s, %s units' % (a, b, len(body) - start, how, j + (g or 0)))
        listing.extend(body[start:])

    # COMPENSATION: each node of NODES has an anchor, C_up to VSENSE and C_dn to VSS, and a
    # section plate C_s to each neighbouring node. With every node moving by its ratio r at a
    # rail step dV, node k's charge balance C_up (r_k - 1) + (C_dn + C_rest) r_k
    # + sum_j C_s (r_k - r_j) = 0 gives C_up = r_k (C_up + C_dn + C_rest) + sum_j C_s (r_k - r_j).
    # C_rest counts the node's own rppd ends, its off mux gate, LOAD_IN_BALANCE of the selected
    # load and the share of the neighbouring sections' inner capacitance that flows through it:
    # an inner node i between nodes A above and B below, a fraction x of the way up, takes its
    # charge C_i r_i dV from A and B in the ratio x : 1 - x (as resistors divide it); to A this
    # is x C_i r_i / r_A of capacitance, to B (1 - x) C_i r_i / r_B. VSENSE and VSS are driven
    # and take their shares freely.
    for k in range(NTAP):
        if k not in NODES:
            cap['T%d' % k] = cap.get('T%d' % k, 0.0) + C_TAP
    ratio = {n: float(pos[n] / total) for n in pos}
    anchors = ['VSENSE'] + ['T%d' % k for k in sorted(NODES)] + ['VSS']
    share = {a: 0.0 for a in anchors}
    for n, c in sorted(cap.items()):
        if n in anchors:
            continue
        hi = min((a for a in anchors if pos[a] > pos[n]), key=lambda a: pos[a])
        lo = max((a for a in anchors if pos[a] < pos[n]), key=lambda a: pos[a])
        x = float((pos[n] - pos[lo]) / (pos[hi] - pos[lo]))
        for a, part in ((hi, x), (lo, 1 - x)):
            if a not in ('VSENSE', 'VSS'):
                share[a] += part * c * ratio[n] / ratio[a]
    names_n = ['T%d' % k for k in sorted(NODES)]
    rest = {n: cap[n] + share[n] for n in names_n}          # besides the plates and the load
    pairs = list(zip(names_n, names_n[1:]))                 # section plates, node to node
    anchor = {n: C_NODE_OVER_LOAD * C_LOAD_MAX for n in names_n}

    def stiffness(scale):
        """Each node's capacitance to AC ground, load left out, cap_cmim scaled: the inverse of
        the diagonal of the inverted nodal capacitance matrix (VSENSE and VSS grounded)."""
        idx = {n: i for i, n in enumerate(names_n)}
        mat = [[0.0] * len(names_n) for _ in names_n]
        for n in names_n:
            mat[idx[n]][idx[n]] += scale * anchor[n] + rest[n]
        for a, b in pairs:
            c = scale * C_SECTION
            mat[idx[a]][idx[a]] += c
            mat[idx[b]][idx[b]] += c
            mat[idx[a]][idx[b]] -= c
            mat[idx[b]][idx[a]] -= c
        inv = invert(mat)
        return {n: 1.0 / inv[idx[n]][idx[n]] for n in names_n}

    for _ in range(200):                                    # anchors up to 20 times the load at bcs
        got = stiffness(CMIM_BCS)
        for n in names_n:
            anchor[n] += (C_NODE_OVER_LOAD * C_LOAD_MAX - got[n]) / CMIM_BCS
    got = stiffness(CMIM_BCS)
    divider = {}
    for n in names_n:
        section = sum(C_SECTION * (ratio[n] - ratio[m]) for a, b in pairs if n in (a, b) for m in (a, b) if m != n)
        up = ratio[n] * (anchor[n] + rest[n] + LOAD_IN_BALANCE * C_LOAD) + section
        if not 0 < up < anchor[n]:
            raise SystemExit('tap_string: node %s has no positive anchor plates' % n)
        divider[n] = {'up': up, 'dn': anchor[n] - up, 'rest': rest[n], 'ac_bcs': got[n]}

    out = [
        '* tap_string: rail divider, T[k] at 0.35/(0.80+0.02k) of VSENSE, k = 0..18',
        '* GENERATED by cells/tap_string.py, do not edit by hand: edit the script and rerun it.',
        '.subckt tap_string VSENSE VSS ' + ' '.join('T%d' % k for k in range(NTAP)),
        '',
        '* UNIT %s, %.0f Ohm by the kit symbol formula, typical.' % (unit, r_unit),
        '* Every resistor is this unit with its body on VSS: heads and sheet',
        '* resistance scale all branches alike and drop out of the ratios.',
        '* %d units in the string, %.4f unit values end to end: %.1f kOhm by the' % (units, float(total), r_unit * float(total) / 1e3),
        '* formula, %.1f uA at 1.32 V.' % (1.32 / (r_unit * float(total)) * 1e6),
        '* Each section is j units in series plus at most one group (u unit, + series,',
        '* | parallel): the fewest units with every tap within %g of its ratio' % TOL,
        '* of the total aimed at; against the string\'s own total the worst is %.0f ppm.' % (err * 1e6),
        '*   tap  ratio     reached   error ppm',
    ]
    for k in range(NTAP):
        got = taps[NTAP - 1 - k] / total
        out.append('*   T%-3d %.6f  %.6f  %+6.1f' % (k, float(RATIO[k]), float(got), (float(got / RATIO[k]) - 1) * 1e6))
    out += ['', '* DUMMIES: one unit at each end of the string, both terminals on the end node',
            'XRDT VSENSE VSENSE VSS ' + unit, 'XRDB VSS VSS VSS ' + unit]
    out += listing
    out += [
        '',
        '* COMPENSATION: %s are compensated nodes. Each has an anchor, cap_cmim from' % ', '.join('T%d' % k for k in sorted(NODES)),
        '* the node to VSENSE (C_up) and to VSS (C_dn), and neighbouring nodes share a %.1f pF' % (C_SECTION * 1e12),
        '* section plate. Node k balances when C_up = r_k (C_up + C_dn + C_rest) + sum C_s (r_k - r_j)',
        '* over its neighbours j, so that a rail step moves every node at once by its ratio.',
        '* C_rest: %.2f fF of rppd body per unit end, %.0f fF of off mux gate on each other tap,' % (c_end * 1e15, C_TAP * 1e15),
        '* the inner capacitance of the neighbouring sections that flows through the node, and',
        '* %.0f %% of the selected load (%.0f fF: pair cgg, mux, core wire, tt fast mode).' % (LOAD_IN_BALANCE * 100, C_LOAD * 1e15),
        '* The anchors are sized so that each node sees %.0f times the largest load (%.0f fF,' % (C_NODE_OVER_LOAD, C_LOAD_MAX * 1e15),
        '* ff_cold fast) to AC ground with cap_cmim at bcs, the load left out, by nodal analysis',
        '* of the plates. Each plate is at most %.0f um square; an anchor\'s MINUS (bottom plate) is' % CMIM_SIDE_MAX,
        '* on VSENSE or VSS, a section plate\'s on the upper node (the plate-to-substrate',
        '* capacitance is absent from the kit model).',
        '*   node  r         C_rest fF  C_up pF  C_dn pF  to AC ground at bcs, pF (over the load)',
    ]
    for n, d in divider.items():
        out.append('*   %-4s  %.6f  %7.1f    %6.3f   %6.3f   %6.3f (%.1f)' % (n, ratio[n], d['rest'] * 1e15, d['up'] * 1e12, d['dn'] * 1e12, d['ac_bcs'] * 1e12, d['ac_bcs'] / C_LOAD_MAX))
    area = 0.0
    for n, d in divider.items():
        for side_name, rail, need in (('U', 'VSENSE', d['up']), ('D', 'VSS', d['dn'])):
            count, side, got = plates(need)
            area += count * side * side
            out.append('* %s to %s: %.3f pF needed, %d plate%s of %.2f um square, %.3f pF'
                       % (n, rail, need * 1e12, count, 's' if count > 1 else '', side, got * 1e12))
            out += ['XC%s%s%d %s %s cap_cmim w=%.2fu l=%.2fu' % (n, side_name, i + 1, n, rail, side, side) for i in range(count)]
    for a_, b_ in pairs:
        count, side, got = plates(C_SECTION)
        area += count * side * side
        out.append('* %s to %s (section): %.3f pF, %d plate%s of %.2f um square, %.3f pF'
                   % (b_, a_, C_SECTION * 1e12, count, 's' if count > 1 else '', side, got * 1e12))
        out += ['XC%sS%d %s %s cap_cmim w=%.2fu l=%.2fu' % (b_, i + 1, b_, a_, side, side) for i in range(count)]
    out.append('* cap_cmim of the string: %.0f um2 of plates in %d devices' % (area, sum(l.startswith('XC') for l in out)))
    out.append('.ends tap_string')
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), 'tap_string.sp')
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, 'w', newline='\n') as f:
        f.write('\n'.join(out) + '\n')
    print('wrote %s: %d units and 2 dummies, worst ratio error %.1f ppm' % (path, units, err * 1e6))


if __name__ == '__main__':
    main()
