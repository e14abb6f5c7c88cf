# Preset divider ratio and switch leakage

## Problem

The divider counts (first 21 units on top and 29 below) gave 0.42 of vdd. With supply switches of 20 um (PMOS) and 8 um (NMOS), the `frontend` preset run held vctrl at 0.413 of vdd at tt_1v80_27c. With a 40 um PMOS it held 0.431.

A later run at fast and hot (ff process, 105 C) showed a second fault. With preset low, the minimum-length PMOS switch leaked 0.5 to 0.6 uA into vctrl at 1.71 and 1.89 V, which is about a tenth of the integral pump current. The loop would cancel it with a static phase offset of about 1 ns and a proportional kick every reference cycle.

## Cause

The switches are in series with the legs. A PMOS of equal width has about 2.5 times the resistance of an NMOS, and the top leg is only 1.4 times the bottom leg, so the switches shift the ratio by about 1%. The leakage is the subthreshold current of the 0.15 um PMOS, whose drain sits about 1 V below vdd.

## Fix

The switches are 0.5 um long, 170 um (PMOS) and 50 um (NMOS) wide, so their resistances stand in about the ratio of the legs. The held value was 0.420 of vdd at tt and the leakage into vctrl at ff and 105 C is 0.3 nA. To move the window centre, we change the two unit counts, and the switch widths can stay.

The centre later moved to 0.44 of vdd (22 units on top, 28 below), the middle of the oscillator bench's window.
