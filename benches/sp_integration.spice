sp_integration: S-parameters over the parasitics of the IP's placement, and the impedance at its VCC pin

.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* KLU solves the extracted core several times faster than ngspice's default solver, which
* the noise decks keep because .noise does not run with KLU
.option klu

.param lowgain_on = 0
.include fixture.spice

vport1 rfin 0 dc 0 ac 0 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* test current into the VCC pin, switched on only for the impedance run
iprobe 0 vcc dc 0 ac 0

* one .sp run a case and a mode, each case from the nominal parameters:
*   tolerance   every strap, return strap and lead at 1.3 times, every coil's Q at 10.8
*   ground      5, 10 and 20 pH between the core's vss pins and the IP's ground
*   supply      VCC fed through 0.1, 0.3 and 1 nH
* then, in each mode, the impedance at the VCC pin from 0.1 to 1 GHz with the supply lead
* replaced by a 1 H choke, so that only the IP and its terminated ports are seen
.control
* the counters live in the const plot, since every analysis makes a new current plot
setplot const
let mode = 0
foreach modename hg lg
  setplot const
  let index = 0
  foreach case nominal tolerance ground5 ground10 ground20 supply100 supply300 supply1000
    setplot const
    let index = index + 1
    alterparam lowgain_on = $&mode
    alterparam strap_l = 1
    alterparam lead_l = 1
    alterparam coil_q = 12
    alterparam ground_l = 0
    alterparam supply_l = 0
    if index = 2
      alterparam strap_l = 1.3
      alterparam lead_l = 1.3
      alterparam coil_q = 10.8
    end
    if index = 3
      alterparam ground_l = 5p
    end
    if index = 4
      alterparam ground_l = 10p
    end
    if index = 5
      alterparam ground_l = 20p
    end
    if index = 6
      alterparam supply_l = 0.1n
    end
    if index = 7
      alterparam supply_l = 0.3n
    end
    if index = 8
      alterparam supply_l = 1n
    end
    reset
    * 25 MHz steps put 23.9, 24.125 and 24.35 GHz on the grid
    sp lin 2361 1e9 60e9
    set rawname = "sp_integration_{$modename}_{$case}.raw"
    write $rawname s_1_1 s_1_2 s_2_1 s_2_2
  end

  alterparam strap_l = 1
  alterparam lead_l = 1
  alterparam coil_q = 12
  alterparam ground_l = 0
  alterparam supply_l = 1
  reset
  alter iprobe acmag = 1
  ac lin 361 0.1e9 1e9
  set rawname = "sp_integration_{$modename}_vcc.raw"
  write $rawname v(vcc)
  setplot const
  let mode = mode + 1
end
.endc
.end
