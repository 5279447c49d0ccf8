x0_steps: steps of the sensor-zero DAC of tgen_core
* ----------------------------------------------------------------------------
* x0_steps.sp  Steps of the X0 DAC at 22.5 C
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/ptat_sensor.spice
.include ../build/xschem/t2_squarer.spice
.include ../build/xschem/t3_multiplier.spice
.include ../build/xschem/t4_multiplier.spice
.include ../spice/tgen_core.spice

.param vdd  = 3.3
.param vref = 1.2
.option reltol=1e-4 method=gear

* ============================================================================
* Supply, host reference and enables
* ============================================================================
Vdda   vdda      0 {vdd}
Vref   vref_host 0 {vref}
Rref   vref_host vref 1k
Vena   ena_ls    0 {vdd}
Rena   ena_ls    ena 1k
Venab  enab_ls   0 0
Renab  enab_ls   enab 1k
Vm4    m4_ls     0 0
Rm4    m4_ls     m4 1k

* ============================================================================
* Generator
* ============================================================================
* X0 starts at code 0. The loop pairs are closed by wires, as in the macro.
Vx5   sx5 0 0
Vx4   sx4 0 0
Vx3   sx3 0 0
Vx2   sx2 0 0
Vx1   sx1 0 0
Vx0   sx0 0 0
Rx5   sx5 x5 10k
Rx4   sx4 x4 10k
Rx3   sx3 x3 10k
Rx2   sx2 x2 10k
Rx1   sx1 x1 10k
Rx0   sx0 x0 10k
Xcore vdda 0 vref ena enab m4 x5 x4 x3 x2 x1 x0 t1p t1n t2p t2n t3p t3n t4p t4n
+     ic0 ibsum rtop rtop ptat ptat curv curv tgen_core

* ============================================================================
* Ladder inputs and summer bias diode
* ============================================================================
* Every ladder input is about 50 kOhm of rhigh to a 1.2 V return. The 0 V
* sources measure the currents.
Vret   ret    0 1.2
Vt1p   t1p    t1p_l 0
Vt1n   t1n    t1n_l 0
Vt2p   t2p    t2p_l 0
Vt2n   t2n    t2n_l 0
Vt3p   t3p    t3p_l 0
Vt3n   t3n    t3n_l 0
Vt4p   t4p    t4p_l 0
Vt4n   t4n    t4n_l 0
Vic0   ic0    ic0_l 0
Vibs   ibsum  ibsum_l 0
Xlt1p  t1p_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt1n  t1n_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt2p  t2p_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt2n  t2n_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt3p  t3p_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt3n  t3n_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt4p  t4p_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlt4n  t4n_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xlic0  ic0_l  ret 0 rhigh w=2e-6 l=74e-6 b=0 m=1
Xbias  ibsum_l ibsum_l 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

.control
set num_threads=1

* ============================================================================
* T1 pair at every code
* ============================================================================
* The T1 difference at the centre temperature moves in proportion to the
* DAC's output, so its steps are the DAC's steps. x0_steps.py reads the
* points from the log.
op
let vdd_now = v(vdda)
set vdd_level = "$&vdd_now"
setplot const
let code = 0
while code < 64
  let bit5 = floor(code/32)
  let rest = code - 32*bit5
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  alter vx5 dc = bit5*$vdd_level
  alter vx4 dc = bit4*$vdd_level
  alter vx3 dc = bit3*$vdd_level
  alter vx2 dc = bit2*$vdd_level
  alter vx1 dc = bit1*$vdd_level
  alter vx0 dc = bit0*$vdd_level
  op
  let difference = i(vt1p) - i(vt1n)
  echo x0_point $&code $&difference
  let code = code + 1
end
.endc

.end
