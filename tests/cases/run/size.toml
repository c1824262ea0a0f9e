kit = "sky130A"
jobs = 0                # 0 takes one worker a core
cards = "cards"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "tt_n40C_1v80"
process = "tt"
vdd = 1.8
temp = -40

[[corner]]
name = "tt_125C_1v80"
process = "tt"
vdd = 1.8
temp = 125

[sweep]
step = 0.025
top = 1.8
idvg_fit = [[0.05, 0.0], [1.8, 0.0], [0.05, -0.9]]     # Vds, Vbs in V, NMOS sense
idvg_held = [[0.9, 0.0], [0.05, -0.45]]
idvd_fit = [0.6, 1.0, 1.4, 1.8]                         # Vgs in V
idvd_held = [1.2]
junction_area_um2 = 4.0
junction_side_um = 20.0
switching_vds = [0.1, 0.9, 1.8]                         # Id-Vg of the cells' sizes held to the switching target
switching_vgs = [0.4, 1.8]                              # over this gate window

[fit]
evaluations_per_unknown = 25   # a bin's cap is this times (unknowns + 1)
floor_amps = 1e-9       # times W/L
limit_pct = 5           # worst relative RMS error a written bin must hold over its whole range
edge_inset = 0.05       # edge fit sizes sit this share of the span inside each bin edge, 2 nm at least
# PHIN and NSD take their closed forms in the restatement; "phin" and "nsd" here would fit them too
dc = ["vth0", "k2", "voff", "nfactor", "u0", "ua", "ub", "vsat", "eta0", "rdsw"]
binned = ["lvth0", "wvth0", "pvth0", "lu0", "lua", "lub", "lvsat", "wvsat"]
junction = ["cjs", "cjsws", "cjswgs", "pbs", "pbsws", "pbswgs"]

# cells: every size that dfrtp_1 and dfrbp_2 instantiate (extracted netlists)
# held: the flavour's held-out size, then one interior size of every written bin

[[device]]
flavour = "nfet_01v8"
cells = [[0.42, 0.15], [0.64, 0.15], [0.65, 0.15], [1.0, 0.15]]
held = [[0.84, 0.15], [0.77, 0.166], [0.49, 0.163]]

[[device]]
flavour = "nfet_01v8_lvt"
fitted = [[0.42, 0.15], [2000, 0.15]]   # case made by tests/cases/run/remake.sh
held = [[0.84, 0.15], [0.71, 0.166]]

[[device]]
flavour = "pfet_01v8"
fitted = [[0.42, 0.15], [0.65, 0.15]]
held = [[0.84, 0.15], [0.77, 0.166], [0.49, 0.163]]

[[device]]
flavour = "pfet_01v8_lvt"
fitted = [[0.42, 0.35], [0.65, 0.35]]
held = [[0.84, 0.35], [0.77, 0.43], [0.49, 0.41]]

[[device]]
flavour = "pfet_01v8_hvt"
cells = [[0.42, 0.15], [0.64, 0.15], [0.84, 0.15], [1.0, 0.15]]
held = [[0.74, 0.15], [0.77, 0.166], [0.49, 0.163]]

[[device]]
flavour = "special_nfet_01v8"
cells = [[0.36, 0.15]]
fitted = [[0.42, 0.15]]
held = [[0.40, 0.15], [0.405, 0.166], [0.375, 0.163]]

# Liberty of the cells from the fitted cards. The header, the index grid and the cells' logical
# view come from the shipped library, the area from the LEF; every figure comes from our runs.
[liberty]
library = "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"   # under the kit
lef = "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
extract = ["signoff", "extract", "--to", "{to}", "--out", "{to}/signoff", "signoff/sky130_hd.toml", "{cell}"]   # {to}: a fresh folder, renamed onto netlist once the extraction has written it
netlist = "build/extracted/{cell}.spice"
out = "lib"
cells = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrbp_2"]
# the fixed sample that make check characterises afresh, one corner of each cell; make characterises every corner
sample = [{ cell = "sky130_fd_sc_hd__dfrtp_1", corner = "tt_025C_1v80" }, { cell = "sky130_fd_sc_hd__dfrbp_2", corner = "tt_125C_1v80" }]
sample_related = [0.01, 0.5, 1.5]   # the kit's own related transitions: the constraint rows that the sample rebuilds
sample_capacitance_ff = 0.01        # a fresh view's capacitances against the committed view's; its times take resolution_ps
extra_slews = [0.466527, 1.075372]   # halfway between the 0.2823, 0.6507 and 1.5 ns indices, where dfrbp_2's Q clear fall transition bends too far for one straight line (doc/characterisation.md)
options = "reltol=1e-3"
steps_per_edge = 10     # largest step: the fastest edge over this (input full swing, output transition)
max_step_ps = 10        # and at most this
settle_ns = 1.0         # each edge's slot: the full swing, this, and the next per pF of load
settle_ns_per_pf = 40
capacitance_slew_ns = 0.1
between_pct = 5         # every point halfway between indices, against the table interpolated there:
between_ps = 2          # this share of the measured value or this much, whichever is larger
output_limit_pct = 2    # the transient at an output's max_capacitance lands on max_transition within this share

# Recovery, removal and pulse width, by bracketed bisection on one transient a trial, with the
# fitted cards for the Liberty and with the kit's full models for ifcard compare
lead_ns = 0.1           # quiet time ahead of a trial's first edge
constraint_max_step_ps = 5   # a trial's largest step, below the delay bench's: 10 ps moved recovery at 1.5 ns by 0.4 ps
recovery_bracket_ns = [-3.0, 1.5]   # clear rise minus clock rise: recovery passes at the first and fails at the second, removal the reverse
pulse_margin_ns = 3.0   # the wide pulse that must pass is this much longer than the full swing time
resolution_ps = 0.25
bisection_trials = 16   # halvings after the bracket
hint_ps = 2             # a guessed search first tries this far to the passing side of its guess
compare_ps = 3          # recovery and removal, fitted cards against full models
compare_pulse_pct = 5   # pulse width: this share or the next, whichever is larger
compare_pulse_ps = 2
compare_capacitance_pct = 5   # pin capacitance: this share or the next, whichever is larger
compare_capacitance_ff = 0.05
compare_setup_pct = 5   # setup and hold: this share or the next, whichever is larger, and never more than the third
compare_setup_ps = 2
compare_setup_max_ps = 3
# Between index points the tables are held to the bounds above against the full models, and
# interpolation to this share of them against the fitted cards' own runs there
share_ps = 1
share_pulse_pct = 2
share_pulse_ps = 0.8
share_setup_pct = 1.667   # setup and hold: a third of their bound
share_setup_ps = 0.667
share_setup_max_ps = 1

# The constraint groups characterised and written. Setup and hold wait for an index that the CI
# sample can rebuild (doc/characterisation.md).
constraints = ["recovery", "removal", "clock_high", "clock_low", "clear_low"]

# Points added to the shipped 3 by 3 and 3-point constraint indices (ns). They were sized from
# fitted-card searches of dfrtp_1 at the three corners, on a 13 by 13 grid and at the midpoints
# between its values, so that interpolation stays within its share; the clock's high and low
# widths are one Liberty group and so take one index, with points near both of their knees
[liberty.constraint_points]
recovery = [[0.08, 0.15, 0.2, 0.25, 0.3, 0.4, 0.625, 0.75, 0.875, 1.0, 1.25], [0.02, 0.08, 0.15, 0.3, 0.4, 0.75, 1.0]]
removal = [[0.08, 0.175, 0.25, 0.35, 0.625, 0.75, 1.0, 1.25], [0.02, 0.045, 0.1, 0.2, 0.4, 0.625, 0.75, 0.875, 1.0, 1.125, 1.25, 1.375]]
clock_high = [[0.02, 0.05, 0.1, 0.11, 0.14, 0.16, 0.18, 0.2, 0.22, 0.3]]
clock_low = [[0.02, 0.05, 0.1, 0.11, 0.14, 0.16, 0.18, 0.2, 0.22, 0.3]]
clear_low = [[0.04, 0.15, 0.23, 0.27, 0.3, 0.35]]
