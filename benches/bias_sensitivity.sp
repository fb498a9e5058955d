lpf3 cutoff sensitivity to the threshold of each matched device
.include benches/levels.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0

vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k
xdut vdd 0 inp inn outp outn en pd lpf3
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
* the operating point as in the ac testbench, a transient from rest for about four wake-ups
option method=gear
optran 0 0 0 100n 5u 0

* the shares are read only about a filter that runs: both flags near the supply
op
if v(xdut.ready) < 0.9*v(vdd)
  echo "error: ready is below 0.9 of the supply at the operating point"
  quit 1
end
if v(xdut.release) < 0.9*v(vdd)
  echo "error: release is below 0.9 of the supply at the operating point"
  quit 1
end

* Each device in turn is moved by two of its own matching sigmas from the kit's
* constants, in threshold or (resistor body and head) in resistance, on a freshly
* reset circuit. Half the relative cutoff shift is its share. Shares add as squares
* within a group and over all groups. The list holds group markers, kind keywords
* and device paths under xdut.
set steps = 2
set devices = ( group sigma_core_pair_pct nlvt xcore.xm1a xcore.xm1b xcore.xm1c xcore.xm1d xcore.xm1e )
set devices = ( $devices xcore.xm2a xcore.xm2b xcore.xm2c xcore.xm2d xcore.xm2e xcore.xm2f xcore.xm2g xcore.xm2h )
set devices = ( $devices xcore.xm2i xcore.xm2j xcore.xm2k xcore.xm2l xcore.xm2m xcore.xm2n xcore.xm2o xcore.xm2p )
set devices = ( $devices xcore.xm2q xcore.xm2r xcore.xm2s xcore.xm2t )
set devices = ( $devices group sigma_core_mirror_pct pfet xcore.xp1a xcore.xp1b xcore.xp1c xcore.xp1d xcore.xp1e xcore.xp2a xcore.xp2b xcore.xp2c xcore.xp2d xcore.xp2e )
set devices = ( $devices group sigma_core_copies_pct pfet xcore.xpo1a xcore.xpo1b xcore.xpo5a xcore.xpo5b xcore.xpo2 xcore.xpo3 xcore.xpo4 xcore.xpo6 xcore.xp3 xcore.xpr )
set devices = ( $devices group sigma_core_other_pct pfet xcore.xp1_casc xcore.xp2_casc xcore.xp3_casc xcore.xpo1_casc xcore.xpo2_casc xcore.xpo3_casc xcore.xpo4_casc xcore.xpo5_casc xcore.xpo6_casc xcore.xpcasc_diode )
set devices = ( $devices nlvt xcore.xm2_casc xcore.xfollow xcore.xfollow_load1 xcore.xfollow_load2 xcore.xpcasc_sink xcore.xncasc_diode )
set strips = ( xcore.xr1a xcore.xr1b xcore.xr1c xcore.xr1d xcore.xr2a xcore.xr2b xcore.xr2c xcore.xr2d xcore.xr3a xcore.xr3b xcore.xr3c xcore.xr3d xcore.xr4a xcore.xr4b xcore.xr4c xcore.xr4d xcore.xr5a xcore.xr5b xcore.xr5c xcore.xr5d xcore.xr6a xcore.xr6b xcore.xr6c xcore.xr6d xcore.xr7a xcore.xr7b xcore.xr7c xcore.xr7d xcore.xr8a xcore.xr8b xcore.xr8c xcore.xr8d xcore.xr9a xcore.xr9b xcore.xr9c xcore.xr9d xcore.xr10a xcore.xr10b xcore.xr10c xcore.xr10d )
set devices = ( $devices group sigma_resistor_pct rbody $strips rhead $strips )
set devices = ( $devices group sigma_tail_diode_pct nlvt xbias.xdn1 xbias.xdn2 xbias.xdn3 xbias.xdn4 )
set devices = ( $devices group sigma_bias_lines_pct nlvt xbias.xmbp xbias.xmcp xbias.xrpd xbias.xrnc xbias.xdcm pfet xbias.xdp xbias.xdcp xbias.xrps xbias.xrpc xbias.xrnd nfet xbias.xdcn xbias.xrns xbias.xdsr )
set devices = ( $devices group sigma_pair_tails_pct nlvt xn1.xin.xta1 xn1.xin.xta2 xn1.xin.xtb1 xn1.xin.xtb2 xn1.xterm.xta xn1.xterm.xtb xn1.xgyr.xta xn1.xgyr.xtb xn2.xfwd.xta xn2.xfwd.xtb xn2.xback.xta xn2.xback.xtb xn3.xfwd.xta xn3.xfwd.xtb xn3.xterm.xta xn3.xterm.xtb )
set devices = ( $devices group sigma_pair_inputs_pct nlvt xn1.xin.xa1 xn1.xin.xa2 xn1.xin.xb1 xn1.xin.xb2 xn1.xterm.xa xn1.xterm.xb xn1.xgyr.xa xn1.xgyr.xb xn2.xfwd.xa xn2.xfwd.xb xn2.xback.xa xn2.xback.xb xn3.xfwd.xa xn3.xfwd.xb xn3.xterm.xa xn3.xterm.xb )
set devices = ( $devices group sigma_fold_sources_pct pfet xn1.xin.xsp1 xn1.xin.xsp2 xn1.xin.xsn1 xn1.xin.xsn2 xn1.xterm.xsp xn1.xterm.xsn xn1.xgyr.xsp xn1.xgyr.xsn xn2.xfwd.xsp xn2.xfwd.xsn xn2.xback.xsp xn2.xback.xsn xn3.xfwd.xsp xn3.xfwd.xsn xn3.xterm.xsp xn3.xterm.xsn xn1.xfold.xbp xn1.xfold.xbn xn2.xfold.xbp xn2.xfold.xbn xn3.xfold.xbp xn3.xfold.xbn )
set devices = ( $devices group sigma_fold_cascodes_pct pfet xn1.xfold.xcp xn1.xfold.xcn xn2.xfold.xcp xn2.xfold.xcn xn3.xfold.xcp xn3.xfold.xcn nlvt xn1.xfold.xnp xn1.xfold.xnn xn2.xfold.xnp xn2.xfold.xnn xn3.xfold.xnp xn3.xfold.xnn nfet xn1.xfold.xsp xn1.xfold.xsn xn2.xfold.xsp xn2.xfold.xsn xn3.xfold.xsp xn3.xfold.xsn )
set devices = ( $devices group sigma_cmfb_pct nlvt xn1.xcm.xa1 xn1.xcm.xa2 xn1.xcm.xb1 xn1.xcm.xb2 xn1.xcm.xta xn1.xcm.xtb xn2.xcm.xa1 xn2.xcm.xa2 xn2.xcm.xb1 xn2.xcm.xb2 xn2.xcm.xta xn2.xcm.xtb xn3.xcm.xa1 xn3.xcm.xa2 xn3.xcm.xb1 xn3.xcm.xb2 xn3.xcm.xta xn3.xcm.xtb plvt xn1.xcm.xls xn1.xcm.xlr xn1.xcm.xm xn2.xcm.xls xn2.xcm.xlr xn2.xcm.xm xn3.xcm.xls xn3.xcm.xlr xn3.xcm.xm nfet xn1.xcm.xd xn2.xcm.xd xn3.xcm.xd )
set devices = ( $devices group sigma_aux_pct nlvt xn1.xap.x1 xn1.xap.x2 xn1.xan.x1 xn1.xan.x2 xn2.xap.x1 xn2.xap.x2 xn2.xan.x1 xn2.xan.x2 xn3.xap.x1 xn3.xap.x2 xn3.xan.x1 xn3.xan.x2 plvt xn1.xbnp.x1 xn1.xbnp.x2 xn1.xbnn.x1 xn1.xbnn.x2 xn2.xbnp.x1 xn2.xbnp.x2 xn2.xbnn.x1 xn2.xbnn.x2 xn3.xbnp.x1 xn3.xbnp.x2 xn3.xbnn.x1 xn3.xbnn.x2 )
set devices = ( $devices group end )

set nlvt_model = ".msky130_fd_pr__nfet_01v8_lvt"
set nfet_model = ".msky130_fd_pr__nfet_01v8"
set pfet_model = ".msky130_fd_pr__pfet_01v8"
set plvt_model = ".msky130_fd_pr__pfet_01v8_lvt"
set rbody_element = ".x0.rbody"
set rhead_element = ".x0.rhead"
set delvto = "[delvto]"
set resistance = "[resistance]"
set width = "[w]"
set length = "[l]"

* nominal cutoff
save v(outp) v(outn)
ac dec 100 100k 10meg
let gain = db(v(outp) - v(outn))
let level = gain[0] - 3.0103
meas ac f3db_nominal when gain=$&level fall=1
set nominal = "$&f3db_nominal"
let f3db_mhz = f3db_nominal/1e6
print f3db_mhz
destroy all

set total = 0
set sum = 0
set group = none
set next_is_name = 0
foreach token $devices
  strcmp is_marker $token group
  strcmp is_nlvt $token nlvt
  strcmp is_nfet $token nfet
  strcmp is_pfet $token pfet
  strcmp is_plvt $token plvt
  strcmp is_rbody $token rbody
  strcmp is_rhead $token rhead
  if $is_marker = 0
    strcmp is_first $group none
    if $is_first ne 0
      let share = 100*sqrt($sum)
      echo "$group = $&share"
    end
    set next_is_name = 1
  else
    if $next_is_name = 1
      set group = $token
      set sum = 0
      set next_is_name = 0
    else
      if $is_nlvt = 0
        set element = $nlvt_model
        set constant = 5.456e-3
        set kind = threshold
      end
      if $is_nfet = 0
        set element = $nfet_model
        set constant = 3.356e-3
        set kind = threshold
      end
      if $is_pfet = 0
        set element = $pfet_model
        set constant = 5.856e-3
        set kind = threshold
      end
      if $is_plvt = 0
        set element = $plvt_model
        set constant = 10.89e-3
        set kind = threshold
      end
      * resistor body and head, matching constants of the kit as a fraction over sqrt(w l)
      if $is_rbody = 0
        set element = $rbody_element
        set constant = 2.06e-2
        set kind = resistance
      end
      if $is_rhead = 0
        set element = $rhead_element
        set constant = 6.3e-2
        set kind = resistance
      end
      let is_device = $is_nlvt * $is_nfet * $is_pfet * $is_plvt * $is_rbody * $is_rhead
      if is_device ne 0
        strcmp is_threshold $kind threshold
        if $is_threshold = 0
          set prefix = "@m.xdut."
          set parameter = $delvto
        else
          set prefix = "@r.xdut."
          set parameter = $resistance
        end
        reset
        set name = "$prefix$token$element$parameter"
        set name_w = "$prefix$token$element$width"
        set name_l = "$prefix$token$element$length"
        let base = $name
        let area = $name_w * $name_l * 1e12
        let sigma = $constant/sqrt(area)
        set sigma_value = "$&sigma"
        if $is_threshold = 0
          let moved = base + $steps*sigma
        else
          let moved = base * (1 + $steps*sigma)
        end
        alter $name = $&moved
        ac dec 100 100k 10meg
        let gain = db(v(outp) - v(outn))
        let level = gain[0] - 3.0103
        meas ac f3db_moved when gain=$&level fall=1
        let share = (f3db_moved/$nominal - 1)/$steps
        let new_sum = $sum + share^2
        set sum = "$&new_sum"
        let new_total = $total + share^2
        set total = "$&new_total"
        let share_pct = 100*share
        echo "share of $token $kind: $&share_pct % (sigma $sigma_value)"
        destroy all
      end
    end
  end
end

let total_pct = 100*sqrt($total)
echo "sigma_total_pct = $&total_pct"
.endc
.end
