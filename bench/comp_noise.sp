barmeta comparator input-referred noise at the start of evaluation (.noise estimate)
* Run by hand with signoff sim signoff/barmeta.toml comp_noise --corner tt, which supplies the kit's
* models, the corner's vdd and vref and the cells.

.param vcm=0.45

vdd vdd 0 {vdd}
vcm cm 0 {vcm}

* clocked copy for the integration time; top plates of 5.1 pF biased from cm
ctop_tp top_tp 0 5.1p
ctop_tn top_tn 0 5.1p
rbias_tp cm top_tp 100meg
rbias_tn cm top_tn 100meg
vclk clk 0 pulse(0 {vdd} 0.5n 100p 100p 4.07n 8.33n)
rclk clk clkc_t 50
xcomp_t top_tp top_tn clkc_t outp_t outn_t prep_t pren_t vdd 0 comparator

* copy held where evaluation starts: clock high, tail on, preamp outputs held
* at their reset level by inductors that carry the pair current at DC and
* are open over the band, so the pair keeps its evaluation current
vsig sig 0 dc 0 ac 1
esig_p sig_p 0 sig 0 0.5
esig_n sig_n 0 sig 0 -0.5
ctop_np sig_p top_np 5.1p
ctop_nn sig_n top_nn 5.1p
rbias_np cm top_np 100meg
rbias_nn cm top_nn 100meg
vhold hold 0 {vdd}
rhold hold clkc_n 50
xcomp_n top_np top_nn clkc_n outp_n outn_n prep_n pren_n vdd 0 comparator
lhold_p prep_n 0 1e9
lhold_n pren_n 0 1e9

* the comparator's own loads: deadline and detector, which drive the logic pins
xdl_t prep_t pren_t clkc_t dl_t vdd 0 deadline
xdet_t outp_t outn_t dl_t clkc_t rdy_t bit_t vdd 0 detector
xdl_n prep_n pren_n clkc_n dl_n vdd 0 deadline
xdet_n outp_n outn_n dl_n clkc_n rdy_n bit_n vdd 0 detector
cw_rdy_t rdy_t 0 3f
cw_bit_t bit_t 0 3f
cw_rdy_n rdy_n 0 3f
cw_bit_n bit_n 0 3f

.control
set num_threads=1
set noaskquit

* the common modes of the eight decisions under monotonic switching
foreach cm 0.45 0.224 0.11 0.055 0.027 0.0128 0.0058 0.0023
  alterparam vcm=$cm
  reset

  * integration time: clkc rising to the second stage's outputs dn and dp at
  * mid-supply, where the latch inputs conduct and the preamp has been sampled.
  * The hold inductors are made small for the transient, where 1e9 H stalls the
  * time step, and large again for .noise.
  alter lhold_p = 1n
  alter lhold_n = 1n

  * The run stops once dn or dp is below 0.1 V, well past mid-supply; at tt it gave the
  * 4 ns run's tint and noise to every printed digit (reset clears the stop, so it is set
  * again for each run).
  stop when v(xcomp_t.dn) < 0.1
  stop when v(xcomp_t.dp) < 0.1
  tran 2p 4n
  delete all
  let vmid = v(vdd)[0]/2
  meas tran tclk when v(clkc_t)=vmid rise=1
  meas tran tp when v(xcomp_t.dn)=vmid fall=1
  meas tran tn when v(xcomp_t.dp)=vmid fall=1
  if tclk < 0 | tp < 0 | tn < 0
    echo "error: the second stage did not fall at vcm=$cm"
    quit 1
  end
  let tint = (tp + tn)/2 - tclk
  let fstop = 1/(2*tint)
  let ps = tint*1e12
  echo "common mode $cm V"
  echo "tint_ps = $&ps"

  * input-referred noise from 1 kHz to 1/(2 tint)
  alter lhold_p = 1e9
  alter lhold_n = 1e9
  noise v(prep_n, pren_n) vsig dec 20 1k $&fstop
  let mv = inoise_total*1e3
  echo "noise_mv = $&mv"
  destroy all
end
.endc
.end
