# Packet record drifts above a few nanoamps

The first packet measurement repeated `stretch` idle clocks and one forced dump 16 times with the current
flowing throughout. The dump clock integrates current as well, so each repetition carried (stretch + 1)·I·T
against one packet. With stretch = round(Q/(I·T)) the excess is about one clock of current, and vint climbs by
about 16·I·T/Cf over the record, against a window of 2·(Q/Cf + 0.1 V), about 0.5 V.

| Current | stretch | Excess a repetition | Climb over 16 repetitions |
|---|---|---|---|
| 0.5 nA | 120 | 0.5 fC | 0.02 V |
| 5 nA | 12 | 5 fC | 0.20 V |
| 20 nA | 3 | 20 fC | 0.80 V |
| 45 nA | 1 | 30 fC | 1.20 V |

(Q = 60 fC and Cf = 0.4 pF.) Above about 7 nA the record left the window, and packet_from_steps gave no
figure, as it must. At 45 nA no whole number of clocks of current balances one packet.

Fix: the bench switches the current. In each repetition the conversion current flows for Q/I (60 fC worth)
inside clocks that dump nothing, and the dump clock carries no current. The current step of a stretch is then
I times that time, whatever the clock count, and the packet step is the dump clock's vint change alone. The
record stays within about Q/Cf of its start at every current. The drifting record is kept as a test:

    python3 -m pytest tests/test_packet.py -k drifts

A stretch worth a fixed 60 fC still drifted. At tt the packet is 64.9 fC, so each repetition lowered vint by
about 14 mV and the 80th reading at 20 nA fell to 0.530 V, outside the window that starts at 0.537 V. The
capacitor corners move both capacitors by about 11%, which would move the drift to several times that. The
measurement now starts with a pilot of one repetition, whose Q sizes the stretches of the 16 that count and
whose Q/Cf sets the preset.
