# Eleven inv_1 stages, each loaded by the next one's input alone
name = "inv_1_x11"
stages = [
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 0.0 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 0.0 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 0.0 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 0.0 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 0.0 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 0.0 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 0.0 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 0.0 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 0.0 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 0.0 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 0.0 },
]
