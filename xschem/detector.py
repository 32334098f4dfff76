#!/usr/bin/env python3
"""Detector schematic writer."""
import sys
from schematic_writer import Sheet


def side(c):
    """cap_cmim square side in um for about c fF"""
    return round((c / 1.5) ** 0.5, 2)


def rppd_l(r, w=0.5):
    """rppd length in um for r ohm at width w (kit value formula)"""
    return round((r - 70e-6 / (w * 1e-6)) * (w + 0.006) / 260, 2)


UNIT = 2.5
FIXED = 5
SHUNT = 10

s = Sheet()
s.text(-1400, -1300, 'detector (written by detector.py, do not edit by hand)', 0.5)
for i, (kind, net) in enumerate([('ipin', 'IN'), ('ipin', 'CODE0'), ('ipin', 'CODE1'), ('ipin', 'CODE2'),
                                  ('ipin', 'CODE3'), ('ipin', 'EN'), ('ipin', 'QUIET'), ('opin', 'DET'),
                                  ('iopin', 'VDD'), ('iopin', 'VSS')]):
    s.pin(kind, net, -1400, -1200 + 40 * i)

# control inverters
s.text(-1000, -1300, 'Controls', 0.3)
s.cell(-900, -1200, 'inv_1', 'x1', 'EN', 'ENB', note='bias off when EN is low')
s.cell(-600, -1200, 'inv_1', 'x2', 'ENB', 'ENI', note='buffered EN')
s.cell(-900, -1050, 'inv_1', 'x3', 'QUIET', 'QB', note='local QUIET')
s.cell(-600, -1050, 'inv_1', 'x4', 'QB', 'QI', note='drives M9')
for k in range(4):
    s.cell(-900, -900 + 150 * k, 'inv_%d' % 2 ** k, 'x%d' % (5 + k), 'CODE%d' % k, 'CB%d' % k,
           note='inv_%d: sized with its %d units, so every gate sees the same RF ground' % (2 ** k, 2 ** k))

# reference and mirrors
s.text(0, -1300, 'Bias', 0.3)
y = -1200
s.mos(0, y, 'pmos', 'M1', 'VP', 'VP', 'VDD', 'VDD', 2, 1, note='W 2u L 1u: 4 uA reference, long for matching')
s.mos(350, y, 'pmos', 'M2', 'VB', 'VP', 'VDD', 'VDD', 2, 1, note='copies M1: 4 uA into the replica')
s.mos(700, y, 'pmos', 'M11', 'VN', 'VP', 'VDD', 'VDD', 2, 1, note='copies M1 for the sink')
s.mos(1050, y, 'pmos', 'M3', 'VP', 'ENI', 'VDD', 'VDD', 0.5, 0.13, note='W 0.5u: mirrors off only')
s.res(1400, y, 'R1', 'VP', 'NR', 0.5, 144, note='2 x 144u: 148 kohm for 4 uA')
s.res(1650, y, 'R2', 'NR', 'NE', 0.5, 144, note='second half of the reference')
s.mos(1900, y, 'nmos', 'M4', 'NE', 'ENI', 'VSS', 'VSS', 1, 0.13, note='W 1u: cuts the reference')

y = -900
s.mos(0, y, 'nmos', 'M5', 'VB', 'VB', 'VM', 'VSS', 7, 0.13, 4, note='W 7u at 4 uA: M20 density, DET quiet at VM')
s.res(350, y, 'R9', 'VM', 'VSS', 0.5, rppd_l(25e3), note='25 kohm: quiet level near 0.1 V, low for the hold switches')
s.mos(700, y, 'nmos', 'M12', 'VN', 'VN', 'VSS', 'VSS', 8, 1, 4, note='W 8u L 1u: sink reference kept off VB')
s.cap(1050, y, 'C9', 'VN', 'VSS', 14, 14, note='0.29 pF: quiet sink gate')
s.cap(1300, y, 'C10', 'VB', 'VSS', side(300), side(300), note='0.3 pF: keeps the tone off M5')
s.mos(1550, y, 'nmos', 'M7', 'VB', 'ENB', 'VSS', 'VSS', 0.5, 0.13, note='W 0.5u: gate bias off')
s.mos(1850, y, 'nmos', 'M8', 'VM', 'ENB', 'VSS', 'VSS', 0.5, 0.13, note='W 0.5u: stack off')
s.mos(2150, y, 'nmos', 'M13', 'VN', 'ENB', 'VSS', 'VSS', 0.5, 0.13, note='W 0.5u: sink off')

# gate bias and quiet short
s.text(0, -700, 'Gate bias and quiet short', 0.3)
y = -600
s.res(0, y, 'R3', 'VB', 'G', 0.5, rppd_l(5e3), note='5 kohm: gate recovers from bank kicks fast')
s.cap(300, y, 'C1', 'G', 'Y', 26, 26, note='1 pF: AC ground for the quiet short')
s.mos(600, y, 'nmos', 'M9', 'Y', 'QI', 'VSS', 'VSS', 6, 0.13, 3, note='W 6u: 70 ohm, tone at G drops to 30%')
s.cpar(900, y, 'C5', 'Y', 'VSS', '5f', note='bottom plate of C1')
s.res(1500, y, 'R8', 'Y', 'VSS', 0.5, rppd_l(10e3), note='10 kohm: Y at 0 V, no kick when M9 closes; Y rectifies the tone on its junction, so it must recover within 10 ns')
s.cpar(1100, y, 'C6', 'G', 'VSS', '3f', note='gate net')
s.cpar(1300, y, 'C7', 'IN', 'VSS', '3f', note='input route')

# input divider
s.text(0, -400, 'Input divider: code switches series units, gain near the square root of the code capacitance', 0.3)
s.cap(0, -300, 'C11', 'G', 'VSS', side(SHUNT), side(SHUNT), note='%d fF: shunt with the gate, sets the law' % SHUNT)
units = [('F', 'VSS')] * FIXED
for k in range(4):
    units += [(str(k), 'CB%d' % k)] * 2 ** k
for i, (bit, gate) in enumerate(units):
    x = 300 * i
    first = i == 0 or units[i - 1][0] != bit
    label = 'fixed unit' if bit == 'F' else 'bit %s unit' % bit
    s.mos(x, -150, 'pmos', 'M%d' % (30 + i), 'X' + bit, gate, 'IN', 'VDD', 2, 0.13,
          note='W 2u: 1 kohm, a seventh of the unit' if i == 0 else '')
    s.cap(x, 100, 'C%d' % (40 + i), 'X' + bit, 'G', UNIT, UNIT,
          note=(label + ', all units matched') if first else '')
for k in range(4):
    s.mos(300 * k, 300, 'pmos', 'M%d' % (60 + k), 'X%d' % k, 'VSS', 'VDD', 'VDD', 0.15 * 2 ** k, 1,
          note='W 0.15u L 1u per unit: keeps off units at VDD, its capacitance in step with the units' if k == 0 else '')

# rectifier and ripple filter
s.text(0, 450, 'Rectifier and ripple filter', 0.3)
y = 550
s.mos(0, y, 'nmos', 'M20', 'VDD', 'G', 'S1', 'VSS', 16, 0.13, 8, note='W 16u: weak inversion at 9 uA, a peak rectifier')
s.mos(350, y, 'nmos', 'M21', 'S1', 'VN', 'VSS', 'VSS', 18, 1, 9, note='2.25x M12: 9 uA, near cut-off yet settles the hold in 75 ns')
s.cap(700, y, 'C2', 'S1', 'VSS', side(400), side(400), note='0.4 pF: peak hold, first pole')
s.res(950, y, 'R6', 'S1', 'N2', 0.5, rppd_l(2e3), note='2 kohm: ripple pole 0.8 ns')
s.cap(1200, y, 'C3', 'N2', 'VSS', side(400), side(400), note='0.4 pF: ripple pole')
s.res(1450, y, 'R7', 'N2', 'DET', 0.5, rppd_l(3e3), note='3 kohm: pole with C4 and the hold cap')
s.cap(1700, y, 'C4', 'DET', 'VSS', side(200), side(200), note='0.2 pF: pole when no branch tracks')
s.mos(1950, y, 'nmos', 'M22', 'DET', 'ENB', 'VSS', 'VSS', 0.5, 0.13, note='W 0.5u: DET at 0 V when off')
s.cpar(2250, y, 'C8', 'DET', 'VSS', '5f', note='route to the hold')
s.write(str(__import__('pathlib').Path(__file__).with_name('detector.sch')))
print('wrote detector.sch')
