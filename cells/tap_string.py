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

The three sections top (VSENSE-T0), middle (T0-T15) and bottom (T15-VSS, T16 to T18 inside it)
get cap_cmim plates sized for equal R*C with the node capacitances counted,
so a rail step divides at once as at DC.

Standard library only; the output depends on nothing but the constants here.
"""
import bisect
import math
import os
import sys
from fractions import Fraction as F

NTAP = 19
T_COMP = 15               # the lowest trip tap, the compensated end of the middle section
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
C_T15_OVER_LOAD = 20.5     # capacitance at T15, besides the load, over C_LOAD_MAX,
                           # with cap_cmim at its bcs value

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

    # Balance, to first order in frequency. An inner node of a section, a
    # fraction x of the way up, with C to VSS acts as x*C on the upper end,
    # (1-x)*C on the lower end and -x(1-x)*C across the section.
    for k in range(NTAP):
        if k == T_COMP:
            continue
        cap['T%d' % k] += C_TAP
    cap['T15'] += C_LOAD
    span = {'top': ('VSENSE', 'T0'), 'mid': ('T0', 'T15'), 'bot': ('T15', 'VSS')}
    end = {'T0': cap['T0'], 'T15': cap['T15']}
    across = {s: 0.0 for s in span}
    for n, c in sorted(cap.items()):
        if n in ('VSENSE', 'VSS', 'T0', 'T15'):
            continue
        s = 'top' if pos[n] > pos['T0'] else ('mid' if pos[n] > pos['T15'] else 'bot')
        hi, lo = span[s]
        x = float((pos[n] - pos[lo]) / (pos[hi] - pos[lo]))
        end[hi] = end.get(hi, 0.0) + x * c
        end[lo] = end.get(lo, 0.0) + (1 - x) * c
        across[s] -= x * (1 - x) * c
    r_top, r_mid, r_bot = (float(total - pos['T0']), float(pos['T0'] - pos['T15']), float(pos['T15']))

    def balance(c_mid):
        """Section cap_cmim values for equal R*C, typical."""
        c_bot = c_mid * r_mid / r_bot - end['T15']
        c_top = c_mid * r_mid / r_top + end['T0'] * (r_mid + r_bot) / r_top
        return {'top': c_top - across['top'], 'mid': c_mid - across['mid'], 'bot': c_bot - across['bot']}

    def t15(cmim, scale):
        """Capacitance from T15 to AC ground besides the load, cap_cmim scaled."""
        c = {s: scale * cmim[s] + across[s] for s in span}
        return c['bot'] + end['T15'] - C_LOAD + 1 / (1 / c['mid'] + 1 / (c['top'] + end['T0']))

    c_mid = 1e-12
    while t15(balance(c_mid), CMIM_BCS) < C_T15_OVER_LOAD * C_LOAD_MAX:
        c_mid *= 1.001
    cmim = balance(c_mid)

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
        '* COMPENSATION: cap_cmim across each section, equal R*C, with in the balance',
        '* %.2f fF of rppd body per unit end, %.0f fF of off mux gate on T0..T14, T16..T18 and' % (c_end * 1e15, C_TAP * 1e15),
        '* %.0f fF on T15 (TAP 15 on: pair cgg, mux, core wire, tt fast mode).' % (C_LOAD * 1e15),
        '* Besides that load T15 sees %.2f pF to AC ground, %.2f pF with cap_cmim at' % (t15(cmim, 1) * 1e12, t15(cmim, CMIM_BCS) * 1e12),
        '* bcs: %.1f times the largest load measured (%.0f fF, ff_cold fast).' % (t15(cmim, CMIM_BCS) / C_LOAD_MAX, C_LOAD_MAX * 1e15),
        '* MINUS (bottom plate) on VSENSE, T0 and VSS, so the plate-to-substrate',
        '* capacitance, absent from the kit model, stays off T15.',
    ]
    for s, (hi, lo) in span.items():
        need = cmim[s]
        n = 1
        while CMIM_AREA * CMIM_SIDE_MAX ** 2 + 4 * CMIM_EDGE * CMIM_SIDE_MAX < need / n:
            n += 1
        side = round((-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * need / n)) / (2 * CMIM_AREA), 2)
        got = n * (CMIM_AREA * side * side + 4 * CMIM_EDGE * side)
        plus, minus = (hi, lo) if s == 'bot' else (lo, hi)
        out.append('* %s, %s to %s: %.3f pF needed, %d plate%s of %.2f um square, %.3f pF'
                   % (s, hi, lo, need * 1e12, n, 's' if n > 1 else '', side, got * 1e12))
        out += ['XC%s%d %s %s cap_cmim w=%.2fu l=%.2fu' % (s.upper(), i + 1, plus, minus, side, side) for i in range(n)]
    out.append('.ends tap_string')
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), 'tap_string.sp')
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, 'w', newline='\n') as f:
        f.write('\n'.join(out) + '\n')
    print('wrote %s: %d units and 2 dummies, worst ratio error %.1f ppm' % (path, units, err * 1e6))


if __name__ == '__main__':
    main()
