bianco-sine Verilog-A oscillator

* Model parameters, replaced by the figures of the block runs
.param code=22 celsius=27 tmeas=27
.param r1a=97.8k r1b=440k c1=20p c2=20p czn=0 cz=0 cn=0 cout=0
.param r2fixed=44.0k r2seg0=1.587k r2seg1=3.174k r2seg2=6.348k r2seg3=12.696k r2seg4=25.392k r2seg5=50.784k ron=60
.param con=0 coff=0 cohm=0
.param gm0=35u gm1=25u gm2=0 gm3=0 phase0=0 phase1=0 phase2=0 phase3=0
.param gout0=0 gout1=0 gout2=0 gout3=0 vlim=0.3
.param bgain=1 bphase=0 rout=25

* Terms of the frequency shift, each switched off at 0
.param use_buffer_lag=1 use_gm_phase=1 use_cz=1 use_rz=1 use_cn=1 use_trim_cap=1 use_buffer_gain=1

* Start state: out and z at their positive peak, gm control at the condition of oscillation
.param zstart=2.2 nstart=1.8 ctlstart=1.2 pkstart=2.2

Vref vref_host 0 2.2
Rref vref_host vref 100
Nosc vref out z n ctl pk 0 oscillator
.model oscillator bianco_sine_model code={code} celsius={celsius} tmeas={tmeas}
+ r1a={r1a} r1b={r1b} c1={c1 + use_cn*czn} c2={c2} cz={use_cz*cz} cn={use_cn*cn} cout={use_cn*cout}
+ r2fixed={r2fixed} r2seg0={r2seg0} r2seg1={r2seg1} r2seg2={r2seg2} r2seg3={r2seg3} r2seg4={r2seg4} r2seg5={r2seg5} ron={ron}
+ con={use_trim_cap*con} coff={use_trim_cap*coff} cohm={use_trim_cap*cohm}
+ gm0={gm0} gm1={gm1} gm2={gm2} gm3={gm3}
+ phase0={use_gm_phase*phase0} phase1={use_gm_phase*phase1} phase2={use_gm_phase*phase2} phase3={use_gm_phase*phase3}
+ gout0={use_rz*gout0} gout1={use_rz*gout1} gout2={use_rz*gout2} gout3={use_rz*gout3} vlim={vlim}
+ bgain={use_buffer_gain*bgain + 1 - use_buffer_gain} bphase={use_buffer_lag*bphase} rout={rout}

* sensor load
Cload out 0 10p
Rload out 0 100k

.ic v(vref)=2.2 v(z)={zstart} v(out)={zstart} v(n)={nstart} v(ctl)={ctlstart} v(pk)={pkstart}

.control
set wr_singlescale
set wr_vecnames
save out ctl

* The first 0.2 ms are left out of each record, so that the start state has decayed.

* whole model at the code, long enough for the amplitude loop to settle
tran 50n 3m 0.2m 50n uic
wrdata model.dat v(out) v(ctl)
echo "ran model"

* passives alone, then each term of the shift alone
alterparam use_buffer_lag=0
alterparam use_gm_phase=0
alterparam use_cz=0
alterparam use_rz=0
alterparam use_cn=0
alterparam use_trim_cap=0
alterparam use_buffer_gain=0
reset
tran 50n 0.6m 0.2m 50n uic
wrdata term_passive.dat v(out)
foreach term buffer_lag gm_phase cz rz cn trim_cap buffer_gain
  alterparam use_{$term}=1
  reset
  tran 50n 0.6m 0.2m 50n uic
  wrdata term_{$term}.dat v(out)
  alterparam use_{$term}=0
end
echo "ran terms"
alterparam use_buffer_lag=1
alterparam use_gm_phase=1
alterparam use_cz=1
alterparam use_rz=1
alterparam use_cn=1
alterparam use_trim_cap=1
alterparam use_buffer_gain=1

* every code at -40, 27 and 125 C
foreach degrees -40 27 125
  alterparam celsius=$degrees
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    alterparam code=$step
    reset
    tran 50n 0.6m 0.2m 50n uic
    wrdata sweep_{$degrees}_{$step}.dat v(out)
  end
  echo "ran sweep at $degrees C"
end
quit
.endc
.end
