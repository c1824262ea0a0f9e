# Cell characterisation rules

These rules belong to the cell benches of the next slices. They are written down now because a second review of the plan found the cases below, and each stands on `signoff/pending` until its bench exists.

## Pin capacitance

Every input pin (CLK, D, RESET_B, and SET_B where a cell has it) gets a capacitance for the rising and the falling input, measured as the charge delivered by the driver over the input swing divided by the swing, with the corner's cards. It is written to Liberty and compared with the same measurement on the kit's full models. Without it OpenSTA puts no load of these cells on the nets that drive them.

## Pulse width states

- RESET_B low is measured with CLK low and with CLK high while the master holds 1, so that the pulse must clear both latches.
- CLK high and CLK low are measured capturing 0 and capturing 1, each from the opposite state.
- The Liberty value is the largest of these widths, and never below the full swing time of the driver edge.

## Constraints between grid points

`ifcard compare` also measures recovery, removal and pulse width with the full models between the grid points in each slew axis, and compares them with the Liberty table interpolated there, to 3 ps for recovery and removal and 5 % or 2 ps for pulse width. A point that misses gets the table a point more.

## On-current and removal

Removal moves by 1.3 to 3.3 ps for each 1 % of device current on the plan's numbers, so the 1 % on-current row can leave removal outside its 3 ps bound. The constraint bench records the sensitivity at tt_025C_1v80 and tt_125C_1v80. If it confirms the case, the cards hold the flop's devices to 0.6 % on-current error, checked before characterisation starts; the locked row and the 3 ps gate stay as they are.
