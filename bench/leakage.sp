* held node leakage bench

* supplies and hold rails at their set points
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 {vref}
VNEG vneg 0 -0.28
VPOS vpos 0 {vref + 0.35}

* group node held at VREF, bus at ground
VBUSH bus_high_case 0 0
VM5H m5_high 0 {vref}
VM4H m4_high 0 {vref}
VM3H m3_high 0 {vref}
XSWH bus_high_case m5_high m4_high m3_high vss vneg vdd vss cs_sample_switch
* The level line sits at the opposite level, the worst case of the acquisition states.
XDRH m5_high vss vss vneg vdd vpos vref vss cs_plate_driver

* group node held at ground, bus at VREF
VBUSL bus_low_case 0 {vref}
VM5L m5_low 0 0
VM4L m4_low 0 0
VM3L m3_low 0 0
XSWL bus_low_case m5_low m4_low m3_low vss vneg vdd vss cs_sample_switch
XDRL m5_low vref vss vneg vdd vpos vref vss cs_plate_driver

.control
* list every device on a held node as instance, node, other channel terminal
* These lists must follow the netlists. A device missing here is left out of the table,
* but the node totals below still count it.
set nmos_devices = ( xswh.xm13 m5_high xswh.middle xdrh.xm1 m5_high xdrh.low_middle )
set nmos_devices = ( $nmos_devices xswl.xm13 m5_low xswl.middle xdrl.xm1 m5_low xdrl.low_middle )
set pmos_devices = ( xdrh.xm3 m5_high xdrh.high_middle xdrl.xm3 m5_low xdrl.high_middle )

op

* print the current that each device draws from its node, in pA
* PSP reports its currents with the terminal of higher potential as drain for an NMOS
* and the lower one for a PMOS, and a PMOS with the NMOS sign, so both are undone here.
echo "device: total channel gate junction gidl (pA drawn from the held node)"
foreach sign 1 -1
  if $sign gt 0
    set type = nmos
    set entries = ( $nmos_devices )
  else
    set type = pmos
    set entries = ( $pmos_devices )
  end
  set field = 0
  foreach word $entries
    if $field eq 0
      set device = $word
    end
    if $field eq 1
      set node = $word
    end
    if $field eq 2
      let polarity = $sign * 1e12
      let node_is_drain = $sign * v($node) ge $sign * v($word)
      if node_is_drain
        let total = polarity * @n.{$device}.nsg13_lv_{$type}[ide]
        let channel = polarity * @n.{$device}.nsg13_lv_{$type}[ids]
        let gate = -polarity * @n.{$device}.nsg13_lv_{$type}[igd]
        let junction = -polarity * @n.{$device}.nsg13_lv_{$type}[ijd]
        let gidl = polarity * @n.{$device}.nsg13_lv_{$type}[igidl]
      else
        let total = polarity * @n.{$device}.nsg13_lv_{$type}[ise]
        let channel = -polarity * @n.{$device}.nsg13_lv_{$type}[ids]
        let gate = -polarity * @n.{$device}.nsg13_lv_{$type}[igs]
        let junction = -polarity * @n.{$device}.nsg13_lv_{$type}[ijs]
        let gidl = polarity * @n.{$device}.nsg13_lv_{$type}[igisl]
      end
      echo "$device: $&total $&channel $&gate $&junction $&gidl"
      set field = -1
    end
    let next = $field + 1
    set field = $&next
  end
end

* sum each node and refer a group of three such nodes per side to the code
let high_pa = -i(VM5H) * 1e12
let low_pa = i(VM5L) * 1e12
let droop_lsb = 3 * (high_pa + low_pa) * 1e-12 * 360e-6 / 385e-15 / 17.9e-3
let vref_pa = -i(VREF) * 1e12 / 2
echo "stack middles, node high: switch $&v(xswh.middle) driver $&v(xdrh.low_middle) $&v(xdrh.high_middle) V"
echo "stack middles, node low: switch $&v(xswl.middle) driver $&v(xdrl.low_middle) $&v(xdrl.high_middle) V"
echo "high_node_pa = $&high_pa"
echo "low_node_pa = $&low_pa"
echo "group_droop_lsb = $&droop_lsb"
echo "driver_vref_pa = $&vref_pa"
.endc
.end
