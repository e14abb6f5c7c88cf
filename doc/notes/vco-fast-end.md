# Fast end of the upper bands lost at ph0

## What we saw

The `vco` bench measures the frequency at ph0, after a phase buffer. In the first transient runs at tt, band 7 ran at 1.15 to 1.64 GHz over the fast half of the window while ph0 stayed at 0 V, so no edge was found there. The ring itself oscillated, with its nodes swinging between 0.9 and 1.7 V. The first version of qsp_phase_buffer could not convert that swing above about 1.1 GHz with the tail current it took from vbn.

## Fix

A later revision of qsp_phase_buffer added 2x mirrors and a squaring inverter before the starved stages. With that version ph0 follows the ring to 1.63 GHz, the highest frequency of band 7 at tt and 27 C, and to 2.32 GHz at ff, 1.89 V and -40 C. The band step, the band span and the window put the fastest band's top above 2 GHz at the fast corner, so every revision of the phase buffer must be run through the `vco` bench there before it is taken.
