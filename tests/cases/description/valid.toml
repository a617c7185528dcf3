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

[load.bias_resistor]
device    = "rppd"
width_um  = 0.5
length_um = 5.0

[load.decoupling]
device    = "cap_cmim"
width_um  = 10.0
length_um = 10.0

[load.code_table]
vctrl_v = [0.00, 0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35,
           0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 1.00]
