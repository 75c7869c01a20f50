# Crossed corners

The locked corners are tt_27C_1v80, ss_n40C_1v62, ss_125C_1v62 and ff_125C_1v98. The
specification's ranges also allow skewed process, the slow and fast corners at the other supply
and temperature ends, and passives that do not follow the transistors. We run each block's
short bench once at eleven such corners with `make crossed`, outside CI. The corners are in
`benches/crossed_corners.toml`, which takes the converter's configuration and adds them.

The table below was written by `scripts/crossed_table.py` from the run of `make crossed` on
2026-12-20 (build/crossed/spec/values.csv), on the drawn comparator, SR latch and clock gate
and the schematic sampler, clamp and array. Each cell is the row's worst figure at that corner,
over the four common modes for the comparator rows. The rows whose locked corners are fewer
(converter_typical, cdac_settling, sampler_droop, analog_power_hot) were run at every crossed
corner here, so they are held to their limits at corners that they do not bind. No mismatch
was simulated. The run came before the register's outputs moved to 2.5 ns after the clock edge
and before the model and the routed logic joined the converter bench, and was not repeated.

| Corner | comparator_delay | comparator_noise | comparator_noise_stretch | converter_typical | converter_corners | converter_offset | converter_gain_error | cdac_settling | sampler_droop | sampler_stress | top_plate_excess | startup_stress | analog_power_hot | comparator_cap_imbalance |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | <= 8 ns | <= 0.9 mV rms | <= 0.6 mV rms (stretch) | <= 1 LSB | <= 2 LSB |  LSB (stretch) |  % (stretch) | <= 0.15 mV | <= 0.15 mV | <= 1.05 | <= 10 mV | <= 1.05 | <= 75 uW | <= 0.25 fF |
| sf_n40C_1v62 | 5.202 | 0.6295 | 0.6295 (missed) | 0.3233 | 0.3233 | -0.0629 | 0.4869 | 0.00208 | 0.0002499 | 1.037 | 4.535 | 1.043 | 56.66 | 0.0842 |
| sf_125C_1v98 | 1.681 | 0.5837 | 0.5837 | 0.3915 | 0.3915 | -0.0666 | 0.737 | 0.006796 | 0.01209 | 1.034 | 4.665 | 1.039 | 75.92 (missed) | 0.0842 |
| fs_n40C_1v62 | 2.452 | 0.3828 | 0.3828 | 0.3233 | 0.3233 | -0.0629 | 0.4869 | 0.000836 | 0.0002625 | 1.045 | 4.214 | 1.041 | 59.89 | 0.0842 |
| fs_125C_1v98 | 1.533 | 0.6918 | 0.6918 (missed) | 0.3915 | 0.3915 | -0.0666 | 0.737 | 0.002469 | 0.001891 | 1.037 | 4.751 | 1.041 | 100.2 (missed) | 0.0842 |
| ss_n40C_1v98 | 1.998 | 0.6512 | 0.6512 (missed) | 0.1453 | 0.1453 | 0.0046 | 0.3557 | 0.001932 | 3.719e-06 | 1.034 | 5.242 | 1.033 | 80.24 (missed) | 0.0842 |
| ss_125C_1v98 | 1.971 | 0.5501 | 0.5501 | 0.3233 | 0.3233 | -0.0629 | 0.4869 | 0.003641 | 0.002545 | 1.037 | 4.855 | 1.041 | 87.41 (missed) | 0.0841 |
| ff_n40C_1v62 | 2.09 | 0.4475 | 0.4475 | 0.3915 | 0.3915 | -0.0666 | 0.737 | 0.002259 | 0.001439 | 1.046 | 3.512 | 1.039 | 50.4 | 0.0842 |
| ff_125C_1v62 | 1.89 | 0.692 | 0.692 (missed) | 0.3915 | 0.3915 | -0.0666 | 0.737 | 0.002769 | 0.004873 | 1.034 | 2.695 | 1.037 | 65.84 | 0.0842 |
| ff_n40C_1v98 | 1.185 | 0.4409 | 0.4409 | 0.4713 | 0.4713 | 0.0009 | 0.6058 | 0.002219 | 0.0001372 | 1.031 | 4.796 | 1.032 | 72.33 | 0.0842 |
| ss_125C_1v62_passives_low | 2.876 | 0.5419 | 0.5419 | 0.3915 | 0.3915 | -0.0666 | 0.737 | 0.005306 | 0.004382 | 1.037 | 2.092 | 1.033 | 53.3 | 0.0842 |
| ff_125C_1v98_passives_high | 1.444 | 0.6752 | 0.6752 (missed) | 0.3233 | 0.3233 | -0.0629 | 0.4869 | 0.001805 | 0.004891 | 1.039 | 6.044 | 1.044 | 105.9 (missed) | 0.0842 |

Every binding row holds at every crossed corner. The closest are sampler_stress at
ff_n40C_1v62 (1.046 against 1.05), startup_stress at ff_125C_1v98 with high passives (1.044)
and the comparator delay at sf_n40C_1v62 and 0.75 V (5.2 ns against 8 ns).

Two rows are missed. The noise stretch row (0.6 mV, which gates nothing) is missed at five
crossed corners, worst 0.692 mV at ff_125C_1v62 and 0 V, as it is at the locked ones, because
the comparator's integration gain near 0 V common mode is about 1. The project's hot power row
(75 uW, held at ff_125C_1v98 only) would be missed at every crossed corner at 1.98 V but
ff_n40C_1v98, worst 105.9 uW at ff_125C_1v98 with high passives. Both come from the comparator's integration
and stand on the pending list with the locked corners' figures. No block stopped working.

The converter's offset, gain error and line error repeat across corners because its eight codes
do. The gain is set mostly by the array's top-plate parasitic against its capacitance, so the
codes follow the capacitor corner more than the transistors.
