# dlxtp_1 to dlxtp_1 through four inv_1, both clocked by an ideal 150 ps pulse; the launching
# latch's D is the path's input, which settles while the pulse is low
name = "pulsed"
scheme = "pulsed"
period = 1.0e-9
skew = 0.0
clock_slew = 1.0e-11
pulse_width = 1.5e-10

[[segments]]
launch = { cell = "sky130_fd_sc_hd__dlxtp_1", wire = 1.0e-15 }
stages = [
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
]
capture = { cell = "sky130_fd_sc_hd__dlxtp_1" }
