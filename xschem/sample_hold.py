#!/usr/bin/env python3
"""Sample-and-hold schematic writer."""
import sys
from schematic_writer import Sheet

HOLD = 25.8
s = Sheet()
s.text(-1000, -600, 'sample_hold (written by sample_hold.py, do not edit by hand)', 0.5)
for i, (kind, net) in enumerate([('ipin', 'DET'), ('ipin', 'TRKA'), ('ipin', 'TRKB'), ('opin', 'HA'), ('opin', 'HB'),
                                  ('iopin', 'VDD'), ('iopin', 'VSS')]):
    s.pin(kind, net, -1000, -500 + 40 * i)
cap = HOLD ** 2 * 1.5 + 4 * HOLD * 0.04
for b, (trk, hold, y) in enumerate([('TRKA', 'HA', -500), ('TRKB', 'HB', 0)]):
    br = 'AB'[b]
    n = 10 * b
    s.text(-600, y - 100, 'Branch %s' % br, 0.3)
    s.cell(-500, y, 'inv_1', 'x%d' % (n + 1), trk, 'T%sB' % br, note='pMOS phase')
    s.cell(-500, y + 130, 'inv_1', 'x%d' % (n + 2), 'T%sB' % br, 'T%s' % br, note='nMOS phase')
    s.cell(-500, y + 260, 'inv_1', 'x%d' % (n + 3), 'T%s' % br, 'T%sD' % br, note='dummy on after M%d is off' % (n + 1))
    s.mos(0, y, 'nmos', 'M%d' % (n + 1), 'DET', 'T%s' % br, hold, 'VSS', 1, 0.13,
          note='W 1u: 8.5 kohm at DET 0.4 V, ss_cold')
    s.mos(350, y, 'pmos', 'M%d' % (n + 2), 'DET', 'T%sB' % br, hold, 'VDD', 0.3, 0.13,
          note='W 0.3u: its junction leaks into the hold')
    s.mos(700, y, 'nmos', 'M%d' % (n + 3), hold, 'T%sD' % br, hold, 'VSS', 0.5, 0.13,
          note='half of M%d: cancels its charge' % (n + 1))
    s.mos(1050, y, 'pmos', 'M%d' % (n + 4), hold, 'T%s' % br, hold, 'VDD', 0.15, 0.13,
          note='half of M%d' % (n + 2))
    s.cap(1400, y, 'C%d' % (n + 1), hold, 'VSS', HOLD, HOLD, note='%.2f pF: a swap moves it by 6%% of the difference' % (cap / 1000))
    s.cpar(1650, y, 'C%d' % (n + 2), hold, 'VSS', '5f', note='route to the comparator')
s.write(str(__import__('pathlib').Path(__file__).with_name('sample_hold.sch')))
print('wrote sample_hold.sch')
