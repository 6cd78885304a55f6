# Test input for the lane model, not a bench result: rough typical-corner figures typed from
# the block notes (pad levels, sampler offsets, deskew step and code-0 delay, spine delay),
# with a linear ladder and a linear deskew table. The benches write the real ones.
corner = "tt"
pad_high_v = 0.548
pad_low_v = 0.004
offset0_mv = -1.21
offset1_mv = -1.10
aperture_ps = 30.0
clock_delay_ps = 1726.0  # clock amplifier, spine and deskew at code 0
ckb_spacing_ps = 495.0
deskew_supply_ps = 308.0

[ladder]
first_v = 0.030
step_v = 0.004

[deskew]
fine_step_ps = 5.2
coarse_ps = 250.0  # coarse 1 over coarse 0 at the same fine code
