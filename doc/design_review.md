# Design review

The architecture was reviewed before design work began. Each finding below names the fix
that the first cut carries and the bench or test that shows it handled. Results are from
`signoff run signoff/raikol.toml` on schematics with estimated wire loads, at the typical
corner unless a corner is named. The runs the review asks for beyond the three sign-off
corners (crossings of supply and temperature, unequal supplies) have not been run yet.

| finding | failing case | severity | fix | bench or test | result |
|---|---|---|---|---|---|
| R1. The row select loses a threshold and clamps the column | ss_cold at reset: an nfet_01v8 row select stops COL near 0.56 V, a dead zone at the top of the floating-diffusion range | high | lvt row select at three times the follower's W/L, in triode. The planned lvt follower left this row select at the edge of triode (dCOL/dFD sagging 18 % at the top), so the follower is a regular-Vt nfet_01v8 | `pixel_transfer` (row review_dead_zone, at most 2 %); `linearity` with frames at 0, 25 and 50 mV; `channel` cds_gain at ss_cold | slope deviation 1.13 % (1.06 to 1.31 % over the corners); row-select drop 4.4 mV; INL 1.19 mV; cds_gain 0.713 at ss_cold |
| R2. A grounded column in power-down draws the deselected rows' leakage | ff_hot with PRE holding COL at 0 V: about 0.65 uA through 1,079 row selects | high | COL floats in power-down, PRE is a pulse at wake only, and `raikol_column` carries the 1,079 deselected rows as one lumped follower and row-select pair | `channel` pd_current_na at ff_hot from a transient; wake_us with the column floated up | 2.59 nA at ff_hot; wake-up 2.30 us at ss_cold, starting with the column at VDD |
| R3. An open native hold switch conducts when COL nears VSS | ff_hot and tt, over-range pixel: the open reset switch conducts at Vgs = 0 and VR droops | high | T-switches: two natives (L 0.9) in series, the middle node pulled to VDD by a pfet_01v8 while open | `overrange` (rows review_overrange_droop, at most 1 mV, and review_overrange_order) | VR droop 0.002 mV; the over-range pixel reads 631 mV against 292 mV for a 400 mV one |
| R4. The floating diffusion moves during the sample windows | ff_hot: reset-pfet leakage and the reset-release kick move FD | medium | reset pfet L 1 um, minimum W; RST_N release slowed to 45-115 ns by `raikol_rowdrv` (`drivers` bench, row review_reset_release); a 2 x 2 um MIM on FD (about 12 fF with the devices, from the kit's MIM density) | `readout` with 3 us waits (rows review_fd_hold, review_output_hold, review_dark_drift) | FD slope -0.08 mV/us, OUTS slope -0.06 mV/us, dark drift -0.002 mV at tt; worst -0.12 mV/us at ff_hot. The estimator's rising-edge budget does not carry the kick yet |
| R5. Unequal supplies, and a power-down that is not fail-safe | VDD 1.98 V with vddd 1.62 V, or vddd off | medium | every control active high but RST_N; RST_N through a kit level shifter and a VDD-powered final stage | a make target with unequal supplies and with vddd at 0 V | not built yet; the sign-off corners tie vddd to VDD |
| R6. The model and the transistors time different falling steps | ss_cold: a model fed the follower's gm alone misses the row select and ladder in series | medium | gm and C are taken at the column bottom with the pixel selected at the signal level (`benches/column.sp`); the estimator integrates C de/dt = -I_B + I_SF(e) | `tests/test_estimator.py` against the closed form C dV/I_B + tau ln(n U_T/e); the model bench | estimator test passes; the model and its bench are not built yet |
