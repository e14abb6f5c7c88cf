# Phase buffer: delay mismatch well above the trim range

## What we saw

A short mismatch run at tt_1v80_27c put four buffers on one vbn (a diode-connected nfet_01v8 fed by 9.8 uA) and compared their delays at code 8 over eight seeds of the kit's mismatch models. The buffer-to-buffer sigma of the delay was about 22 ps. The trim covers about -25 to +15 ps around code 8 at tt, so a 3 sigma phase position of 17 ps is far out of reach with these buffers.

We then turned mismatch off device by device by raising the kit's `mult` on the others, which scales only their mismatch. The differential-to-CMOS converter alone gave 18 ps, and within it the nmos mirror (xmirror 13 ps, xpulldown 8.5 ps) was the largest share, then xloadp and xpullup (about 5 ps each). The input pair with its tail gave 4 ps. The starve bias gave about 3 ps, mostly from the 0.5 by 0.5 um mirror diode. A 2 by 2 um diode cut the spread of the starve bias from 13.5 to 3 mV, but with the starve transistors left at 0.5 um the mirror ratio moved with the corner and the lsb at ss_1v71_105c grew from 3.7 to 4.6 ps, so the matched 0.5 um pair was kept.

## What did not help

- Wider or longer converter devices at the same current. The mirror nodes slowed down, and the slower edge turned the smaller offsets into the same delay spread.
- A bleed current on the pair drains, and a floor current into the nmos mirror diode. Both made the spread larger.
- Doubling widths and tail current together roughly halved the converter's share, at about 80 uA more per buffer.

## Open

The converter needs a different circuit, most likely one with more gain ahead of the mirrors, so that the edge at conv is set by the input crossing rather than by a ratio of slowly changing currents. Until then the spacing budget cannot close on these buffers.
