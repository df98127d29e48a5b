# Mixer switches sized for 10 ohm

## Failure

The first cut of the mixer sized each PMOS switch for about 10 ohm at the LO peak. At the swing that 3 dBm of LO gives through the balun, that took 270 µm a switch, drawn as six instances of 45 µm. In a scratch run of the schematic mixer alone at tt (RF −30 dBm at 28 GHz, LO 20 GHz, 50 ohm a side from the IF nodes to 0.75 V), the conversion gain was −16.3 dB, against −3.9 dB for ideal switches. An AC run with one phase held on and the other off showed why: the RF-to-IF path peaked near 16 GHz and fell by about 10 dB at 28 GHz, a low-pass formed by the switches' junction and overlap capacitance at the RF and IF nodes. The gates also loaded the balun with about 315 fF a switch behind 5 ohm of gate contacts, so the tank held only ±0.3 V at the gates.

A single instance of 270 µm was worse still, because the RF card gives each instance one gate contact, about 24 ohm for that device against 5 ohm for six instances, which damps the LO tank further.

## Fix

The switches were made smaller, with the balun retuned for each width. In the same scratch run, 128 µm gave −10.3 dB, 96 µm −9.6 dB and 64 µm −11.2 dB, so each switch is now 96 µm as eight instances of 12 µm (three fingers each), which puts eight gate contacts in parallel. At the LO peak it is about 31 ohm, not 10 ohm, and the note "Passive mixer" carries the figures of the final mixer.
