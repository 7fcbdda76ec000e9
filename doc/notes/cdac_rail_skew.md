# Shared rail switches closed apart

When TRACK falls, XMGND and XMREF connect the bottom plates to ground and to VREF. DRIVEB used to
come from an inverter on DRIVE, so the ground switch closed 120 to 320 ps (at mid-swing) before the
reference switch. Until then the A halves floated and followed the B halves down, and at a
-0.891 V differential input the low-side top plate dipped to -0.25 V at tt, about 0.3 V below its
final value. At ff_hot the top-plate NMOS of topsw, gate at ground, then passed charge from VCM,
and the static error of the front end reached 0.285 LSB at full scale (`make static_inputs`). That
cost the model about 3 dB of SFDR at ff_hot. Closing the reference switch first would lift the
high-side plate above VDDA instead, so the two must close together.

Both gates now come from one node, CLOSE. DRIVEB is driven through the inverter and DRIVE through
an always-on pass gate of 0.8 um devices, sized to the inverter's delay. Pass gates of 0.5, 0.8,
1.0 and 1.5 um were tried, and only 0.8 um keeps the skew within 35 ps at tt, ss_cold and ff_hot.
In a scratch run of one DAC side on the schematic, the dip fell to 116, 20 and 108 mV at tt,
ss_cold and ff_hot. Part of it remains at zero skew, because equal gate swings do not turn the two
switches on equally. dac_settle reads 4.16, 5.20 and 3.11 ns, as before (4.18, 5.20 and 3.16).

The order against the input gates is kept at the logic threshold, with 204 to 421 ps between the
gates and the rail switches at mid-swing. Judged at 10% and 90% of the supply it overlaps by tens
of ps, as it did before the change, and when TRACK rises at ff_hot the overlap grew from 34 to
87 ps because DRIVE falls through the pass gate. That overlap connects VIN to the rails for a
moment at the start of track, 12 cycles before the sampling edge, so it costs input current but no
sampled charge. An NMOS from DRIVE to ground, gated by TRACK, would remove it and has not been
tried.
