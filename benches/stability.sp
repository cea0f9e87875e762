IBADEX loop gains: TIA differential and common mode, every bias generator loop
.include spice/dac_array.sp
.include spice/ibadex.sp
.param clk_level=0
.include benches/static_fixture.inc
.include benches/static_selects.inc

* Every sweep solves the operating point again. From these nodesets it takes
* about ten Newton steps, against 3,000 steps of gmin stepping without them.
.include benches/stability_nodesets.inc
.option klu keepopinfo

* the whole circuit, each loop closed through a probe: a series voltage source
* from the load side (x) to the driving side (y) and a current source into x
xbias VREF PGOOD VDDA 0 VDDD VGP VCP VGN VCN VONP VONN VCM IBT
+ vtoi_y vtoi_x vcm_x vonp_y vonp_x vonn_y vonn_x bias_gen_core
xcore VDDA 0 VDDD CLK INP INN VCM VGP VCP VGN VCN VONP VONN
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 POS8 POS9 POS10 POS11 POS12 POS13 POS14 POS15
+ NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7 NEG8 NEG9 NEG10 NEG11 NEG12 NEG13 NEG14 NEG15 ibadex_core
xamplifier INP INN DRVP DRVN OUTP OUTN VCM IBT VDDA 0 tia_amplifier
xfeedback INP INN OUTP OUTN 0 tia_feedback

* TIA probes between the output devices and every load
vprobep OUTP DRVP dc 0 ac 0
vproben OUTN DRVN dc 0 ac 0
iprobep 0 OUTP dc 0 ac 0
iproben 0 OUTN dc 0 ac 0

* bias loops: V-to-I, VCM driver, VONP and VONN regulators
vloop_vtoi vtoi_x vtoi_y dc 0 ac 0
iloop_vtoi 0 vtoi_x dc 0 ac 0
vloop_vcm vcm_x VCM dc 0 ac 0
iloop_vcm 0 vcm_x dc 0 ac 0
vloop_vonp vonp_x vonp_y dc 0 ac 0
iloop_vonp 0 vonp_x dc 0 ac 0
vloop_vonn vonn_x vonn_y dc 0 ac 0
iloop_vonn 0 vonn_x dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each state is measured on a fresh copy of the circuit whose nodesets are
* switched to it, which also restores every source.
set states = ( dump positive )
set loops_dump = ( tia vtoi vcm vonp vonn )
set loops_positive = ( tia )

* nodes of benches/state_windows.txt, written after every operating point
set state_nodes = ( vdda vgp vcp vgn vcn vonp vonn vcm inp inn outp outn )
foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set state_nodes = ( $state_nodes xcore.spp{$cell} xcore.spn{$cell} xcore.spd{$cell} )
  set state_nodes = ( $state_nodes xcore.snp{$cell} xcore.snn{$cell} xcore.snd{$cell} )
end
echo "# loops measured by this run" > loops.txt

foreach state $states
  set code = 0
  set cells = dump
  set loops = ( $loops_dump )
  strcmp differs $state positive
  if $differs = 0
    alterparam nodeset_positive = 1
    reset
    foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      alter vneg$cell dc = 0
    end
    set code = 16
    set cells = positive
    set loops = ( $loops_positive )
  end

  * the operating point of this state, also the start of the next nodeset file
  op
  wrnodev opstate_{$state}.ic
  echo "state $cells" > state_op_{$state}.txt
  print $state_nodes >> state_op_{$state}.txt

  foreach loop $loops
    strcmp tia_differs $loop tia
    set modes = ( dm cm )
    if $tia_differs <> 0
      set modes = ( single )
    end

    * Voltage then current injection, for the TIA in differential and common
    * mode. The crossovers lie between 100 kHz and 5 MHz at every corner, and
    * loop_gain.py fails when one leaves its sweep.
    foreach kind v i
      foreach mode $modes
        if $tia_differs = 0
          set label = tia{$code}_{$kind}{$mode}
          alter {$kind}probep acmag = 1
          alter {$kind}proben acmag = 1
          strcmp differs $mode cm
          if $differs <> 0
            alter {$kind}proben acphase = 180
          end
          ac dec 20 10k 100meg
          wrdata {$label}.txt v(drvp) v(drvn) v(outp) v(outn) i(vprobep) i(vproben)
          alter {$kind}probep acmag = 0
          alter {$kind}proben acmag = 0
          alter {$kind}proben acphase = 0
        else
          set label = bias_{$loop}_{$kind}
          alter {$kind}loop_{$loop} acmag = 1
          ac dec 20 1k 100meg
          wrdata {$label}.txt v({$loop}_x) i(vloop_{$loop})
          alter {$kind}loop_{$loop} acmag = 0
        end

        * the sweep's own operating point
        setplot previous
        echo "state $cells" > state_{$label}.txt
        print $state_nodes >> state_{$label}.txt
      end
    end

    if $tia_differs = 0
      echo "tia $code" >> loops.txt
    else
      echo "bias $loop" >> loops.txt
    end
  end
end
.endc
.end
