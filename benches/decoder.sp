noodice row decoder, one wordline for every address

* DR-1. Every address is applied with the enable low, then ACT rises with PRE_N
* high. The count of wordlines above half of VPWR must be one while ACT is high
* and zero while it is low.

Vvpwr VPWR 0 {vdd}
Vdrive VDRIVE 0 {vdd}

Xdut RA0 RA1 RA2 RA3 ACT PRE_N RDONE WDEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 RWL WDEN_G VPWR 0 row_decoder
.include netlist/row_decoder.spice
.include netlist/gates.spice

* INPUTS
Xdrive_pre VDRIVE 0 0 VDRIVE VDRIVE PRE_N sky130_fd_sc_hd__buf_2
Xdrive_rdone 0 0 0 VDRIVE VDRIVE RDONE sky130_fd_sc_hd__buf_2
Xdrive_wden 0 0 0 VDRIVE VDRIVE WDEN sky130_fd_sc_hd__buf_2
Vra0 ra0_source 0 PWL(0 0 12.00n 0 12.10n {vdd} 22.00n {vdd} 22.10n 0 32.00n 0 32.10n {vdd} 42.00n {vdd} 42.10n 0 52.00n 0 52.10n {vdd} 62.00n {vdd} 62.10n 0 72.00n 0 72.10n {vdd} 82.00n {vdd} 82.10n 0 92.00n 0 92.10n {vdd} 102.00n {vdd} 102.10n 0 112.00n 0 112.10n {vdd} 122.00n {vdd} 122.10n 0 132.00n 0 132.10n {vdd} 142.00n {vdd} 142.10n 0 152.00n 0 152.10n {vdd})
Xdrive_ra0 ra0_source 0 0 VDRIVE VDRIVE RA0 sky130_fd_sc_hd__buf_2
Vra1 ra1_source 0 PWL(0 0 22.00n 0 22.10n {vdd} 42.00n {vdd} 42.10n 0 62.00n 0 62.10n {vdd} 82.00n {vdd} 82.10n 0 102.00n 0 102.10n {vdd} 122.00n {vdd} 122.10n 0 142.00n 0 142.10n {vdd})
Xdrive_ra1 ra1_source 0 0 VDRIVE VDRIVE RA1 sky130_fd_sc_hd__buf_2
Vra2 ra2_source 0 PWL(0 0 42.00n 0 42.10n {vdd} 82.00n {vdd} 82.10n 0 122.00n 0 122.10n {vdd})
Xdrive_ra2 ra2_source 0 0 VDRIVE VDRIVE RA2 sky130_fd_sc_hd__buf_2
Vra3 ra3_source 0 PWL(0 0 82.00n 0 82.10n {vdd})
Xdrive_ra3 ra3_source 0 0 VDRIVE VDRIVE RA3 sky130_fd_sc_hd__buf_2
Vact act_source 0 PWL(0 0 5.00n 0 5.10n {vdd} 9.00n {vdd} 9.10n 0 15.00n 0 15.10n {vdd} 19.00n {vdd} 19.10n 0 25.00n 0 25.10n {vdd} 29.00n {vdd} 29.10n 0 35.00n 0 35.10n {vdd} 39.00n {vdd} 39.10n 0 45.00n 0 45.10n {vdd} 49.00n {vdd} 49.10n 0 55.00n 0 55.10n {vdd} 59.00n {vdd} 59.10n 0 65.00n 0 65.10n {vdd} 69.00n {vdd} 69.10n 0 75.00n 0 75.10n {vdd} 79.00n {vdd} 79.10n 0 85.00n 0 85.10n {vdd} 89.00n {vdd} 89.10n 0 95.00n 0 95.10n {vdd} 99.00n {vdd} 99.10n 0 105.00n 0 105.10n {vdd} 109.00n {vdd} 109.10n 0 115.00n 0 115.10n {vdd} 119.00n {vdd} 119.10n 0 125.00n 0 125.10n {vdd} 129.00n {vdd} 129.10n 0 135.00n 0 135.10n {vdd} 139.00n {vdd} 139.10n 0 145.00n 0 145.10n {vdd} 149.00n {vdd} 149.10n 0 155.00n 0 155.10n {vdd} 159.00n {vdd} 159.10n 0)
Xdrive_act act_source 0 0 VDRIVE VDRIVE ACT sky130_fd_sc_hd__buf_2

* WORDLINE LOADS
* 64 access gates and 80 um of wire on each wordline, as in the array.
Xload0 0 WL0 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire0 WL0 0 12f
Xload1 0 WL1 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire1 WL1 0 12f
Xload2 0 WL2 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire2 WL2 0 12f
Xload3 0 WL3 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire3 WL3 0 12f
Xload4 0 WL4 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire4 WL4 0 12f
Xload5 0 WL5 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire5 WL5 0 12f
Xload6 0 WL6 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire6 WL6 0 12f
Xload7 0 WL7 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire7 WL7 0 12f
Xload8 0 WL8 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire8 WL8 0 12f
Xload9 0 WL9 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire9 WL9 0 12f
Xload10 0 WL10 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire10 WL10 0 12f
Xload11 0 WL11 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire11 WL11 0 12f
Xload12 0 WL12 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire12 WL12 0 12f
Xload13 0 WL13 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire13 WL13 0 12f
Xload14 0 WL14 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire14 WL14 0 12f
Xload15 0 WL15 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire15 WL15 0 12f
Xload_rwl 0 RWL 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=0 as=0 pd=0 ps=0
Cwire_rwl RWL 0 12f
Cwden WDEN_G 0 12f

.save v(vpwr) v(act) v(xdut.en) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10)
+ v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(rwl)

.control
tran 0.1n 165n 0 0.1n
let vdd = v(vpwr)[0]
let half = vdd / 2
let wrong = 0
let slowest = 0
let address = 0
while address < 16
  let start = 2n + address * 10n
  let before = start + 2.5n
  let during = start + 6.5n
  let level = 0
  let open = 0
  let wl = 0
  while wl < 16
    set name = "wl{$&wl}"
    meas tran idle find v($name) at=$&before
    meas tran active find v($name) at=$&during
    if idle > vdd / 2
      let level = level + 1
    end
    if active > vdd / 2
      let open = open + 1
    end
    let wl = wl + 1
  end
  if level > 0
    let wrong = wrong + 1
  end
  if open <> 1
    let wrong = wrong + 1
  end
  set name = "wl{$&address}"
  meas tran delay trig v(xdut.en) val=$&half rise=1 from=$&start targ v($name) val=$&half rise=1 from=$&start
  if delay > slowest
    let slowest = delay
  end
  let address = address + 1
end
echo "one_hot_errors = $&wrong"
let slowest_ns = slowest * 1e9
echo "enable_to_wl_ns = $&slowest_ns"
.endc
.end
