# ---------------------------------------------------------------------------
# valid.toml : smallest valid design description
# ---------------------------------------------------------------------------

[design]
name          = "minimal"
kit           = "ihp-sg13g2"
frequency_ghz = 60
vdd_v         = 1.0

[load.varactor]
device               = "sg13_lv_nmos"
gate_length_um       = 0.13
finger_width_um      = 0.5
fingers_per_instance = 1
instances            = 1
gate_contacts        = 2

[load.bias_resistor]
device    = "rppd"
width_um  = 0.5
length_um = 5.0

[load.decoupling]
device    = "cap_cmim"
width_um  = 10.0
length_um = 10.0

[load.series_line]
impedance_ohm = 50.0
length_deg    = 30.0

# -------------------------------------------------------------- coupler ----

[coupler]
shield          = "Metal4"
cut             = "side"
spacing_um      = 5.0
finger_width_um = 0.5
finger_space_um = 0.5
cut_width_um    = 2.0
coupling        = 0.72
impedance_ohm   = 50.0

# ---------------------------------------------------------------- lines ----

[lines.feed_stub]
impedance_ohm = 80.0
length_deg    = 90.0

[lines.obt_line]
impedance_ohm = 75.0
length_deg    = 85.0

# --------------------------------------------------------------- blocks ----

# DC blocks at rf_in and rf_out, and the cold end of each feed stub. The stub
# resistor is a placeholder until the feed node is chosen with the OBT core.
[blocks.dc_block]
device    = "cap_cmim"
width_um  = 30.0
length_um = 30.0

[blocks.stub_capacitor]
device    = "cap_cmim"
width_um  = 30.0
length_um = 30.0

[blocks.stub_resistor]
device    = "rsil"
width_um  = 40.0
length_um = 0.5

# ------------------------------------------------------------------ obt ----

# The pair's emitter count, the tail current of the test-mode tank and its band,
# from the OBT tank study. The far end of each OBT line is an RF short in normal
# mode that en releases: a cap_cmim from col to the switch, an sg13_lv_nmos
# switch to gnd, and an rppd that holds the switch's drain at 0 V. vga_trim's
# test state is modelled at rf_out until it is drawn.
[obt]
emitters        = 4
tail_current_ma = 2.0
band_low_ghz    = 8.3
band_high_ghz   = 9.5

[obt.far_end]
capacitor_width_um  = 20.0
capacitor_length_um = 20.0
switch_width_um     = 240.0
switch_length_um    = 0.13
switch_fingers      = 60
bias_width_um       = 0.5
bias_length_um      = 10.0

[obt.vga_test_state]
capacitor_width_um  = 20.0
capacitor_length_um = 20.0
emitters            = 4
bias_width_um       = 0.5
bias_length_um      = 20.0

[budget]
line_quality      = 15.0
coupler_loss_db   = 1.5
blocks_and_obt_db = 0.8
