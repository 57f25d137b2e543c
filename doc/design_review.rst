Second review of the plan: cases that held
==========================================

Two cases were raised by a second reading of the plan and the specification. Each was checked
against the circuit and logic of this project as described below; both held for the plan, and
both are fixed at their cause. The project's review table (``doc/review.md``) carries each as
a row with its test or run.

Case 1 — a live input during calibration
----------------------------------------

The plan shorted the pins ``inp`` and ``inn`` while ``cal`` was high and left the source
connected. Any differential voltage at the source then reached the amplifier divided only by
the short's on-resistance against the 2 kOhm of the source: 10 mV through 1 kOhm per side leaves
0.48 mV across a 100 Ohm short, which the controller trims away as if it were offset. No
transmission gate is low enough in resistance to make that negligible.

Fix: ``cal_switch`` now disconnects the core's gates (``gp``, ``gn``) from the pins with series
transmission gates while ``cal`` is high and ties both gates to ``vcm``; the pins are no longer
shorted, so the source sees no load change. The block gained three ports (``gp gn vcm``) after
the plan's ten. The ``cal`` bench keeps a 10 mV peak, 100 kHz differential source live at the pins
through 1 kOhm per side for the whole calibration, so the decisions meet both signs of a live
input.

Case 2 — the code must hold through a power-good drop
-----------------------------------------------------

The plan made pg low the controller's reset with "code zero". The specification says the code
holds from done until the next power-good, so a short pg drop while the amplifier stays powered
would have thrown the trim away and returned the raw offset until the next calibration ended.

Fix: in ``rtl/trim_sar.sv`` pg low resets the synchroniser, the sequencer and the control
outputs (``done``, ``cal``, ``eq``, ``lclk``) but not the code; the code is cleared on the
synchronised pg rise that starts the next calibration. Before the very first power-good the code
is unknown (random in silicon). The logic's own bench (``tb/sar_tb.sv``, row ``sar_bench``)
drops pg after done at both clock phases and holds it low while the raw offset moves: every
trim bit must hold until the synchronised pg rise, read zero there, and a new calibration must
end at the new nearest code. The reset test (``tb/sar_reset.sv``, row ``sar_reset``) fails on
any unknown output and checks the code from the synchronised pg rise on.
