Design failures
===============

Each failure met while the halver was designed, with its cause and the fix that was made.

Controller
----------

An asynchronous clear from EN
  The first controller draft cleared its enable synchroniser asynchronously when EN fell. That
  drops ARMED at any moment, including the closing edge of the decision latch, which is the hazard
  of a disable in the middle of an event. The controller now has no asynchronous reset. EN and
  READY pass two flip-flops on the rising edge, so arming only changes while the latch is closed,
  and EN held low for three clocks brings every output low (rtl/tests/reset.sh, 0 unknown outputs
  in 800 samples).

DONE stuck high from power-up
  DONE ends the precharge. Held in a plain flip-flop, a power-up value of 1 would stop the
  precharge before VOUT could supply the controller, and nothing would clear it. DONE is now
  cleared on every clock in which the controller is not armed.

Measurements
------------

Yosys's SPICE writer
  write_spice guesses the pin order of kit cells and leaves out their supply pins. The controller's
  netlist is written by halver/logic_spice.py instead, which connects each pin by name against the
  kit's .subckt line.
