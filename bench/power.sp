Almtic power with the logic as transistors
* ============================================================================
* power.sp   Supply and reference power at typical, synthesised logic
* ============================================================================

.include $ROOT/spice/almtic.spice
.include $ROOT/bench/converter.spice
.include $ROOT/build/synth/almtic_logic.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param fin       = {31 / 64 * 20e6}
.param amplitude = {1.146 * 10 ** (-1 / 20) / 2}
.param phase     = 11.25

* ----------------------------------------------------------------------------
* Input, 50 Ohm a side
* ----------------------------------------------------------------------------

vinp_src vinp_s 0 sin(0.6 {amplitude} {fin} 0 0 {phase})
rinp     vinp_s vinp 50
vinn_src vinn_s 0 sin(0.6 {-amplitude} {fin} 0 0 {phase})
rinn     vinn_s vinn 50

* ----------------------------------------------------------------------------
* Power over one conversion a channel
* ----------------------------------------------------------------------------

* KLU and bypass for speed, with the default relative tolerance of the
* converter benches: the figures are average supply currents.
.option reltol=1e-3 method=trap klu bypass=1

* From the channel 1 sampling edge at 129.85 ns, after one warm-up
* conversion, over one period of both channels: one conversion each. Four
* conversions a channel gave the same total within 0.1% of two, and one gave
* 0.860 mW against 0.851 mW over two with the 9.5 um discharge reference
* (1%, the reference's own current in it).
.tran 0.25n 240n
.save v(vdda_s) v(vccd_s) v(vref_s) i(vdda_src) i(vccd_src) i(vref_src) v(clk)
+ v(xdut.comp_clk1) v(xdut.dac1_p_8) v(xdut.dac1_n_8) v(xdut.dec1pb)

.meas tran analog_mw    avg par('-1e3 * v(vdda_s) * i(vdda_src)') from=129.85n to=229.85n
.meas tran logic_mw     avg par('-1e3 * v(vccd_s) * i(vccd_src)') from=129.85n to=229.85n
.meas tran reference_mw avg par('-1e3 * v(vref_s) * i(vref_src)') from=129.85n to=229.85n
.meas tran total_mw     param='analog_mw + logic_mw + reference_mw'

* Delays of the synthesised logic in the first conversion. The input is
* positive at that sample, so the P-side decision falls and the P-side MSB
* switches.
.meas tran clk_to_comp_clk_s  trig v(clk) val={vdd/2} rise=7 targ v(xdut.comp_clk1) val={vdd/2} rise=1
.meas tran decision_to_dac_s  trig v(xdut.dec1pb) val={vdd/2} fall=1 targ v(xdut.dac1_p_8) val={vdd/2} rise=1
.meas tran comp_clk_to_dac_s  trig v(xdut.comp_clk1) val={vdd/2} rise=1 targ v(xdut.dac1_p_8) val={vdd/2} rise=1

.end
