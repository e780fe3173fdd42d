* LO drive of the benches, shared by conversion.sp and mixer_deck.py
* Peak at each 50 ohm source. 0.278 V gives 0.25 V at the switch gates.
.param alo=0.278
