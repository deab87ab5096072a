# dfxtp_1 through one inv_1 to dfxtp_1, three times over on one clock: each later flip-flop
# takes its D near its setup at the least period, so it launches late by its pushout
name = "ff_chain"
scheme = "flip-flops"
period = 1.0e-9
skew = 2.0e-11
clock_slew = 1.0e-11

[[segments]]
launch = { cell = "sky130_fd_sc_hd__dfxtp_1", wire = 1.0e-15 }
stages = [
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
]
capture = { cell = "sky130_fd_sc_hd__dfxtp_1" }

[[segments]]
launch = { cell = "sky130_fd_sc_hd__dfxtp_1", wire = 1.0e-15 }
stages = [
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
]
capture = { cell = "sky130_fd_sc_hd__dfxtp_1" }

[[segments]]
launch = { cell = "sky130_fd_sc_hd__dfxtp_1", wire = 1.0e-15 }
stages = [
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
]
capture = { cell = "sky130_fd_sc_hd__dfxtp_1" }
