* sg13_lv gm/ID sweep
.lib cornerMOSlv.lib mos_tt
.param len=1u

* nmos and pmos at |vds| = 0.6 V, W = 5 um
vdn dn 0 0.6
vgn gn 0 0
xn dn gn 0 0 sg13_lv_nmos w=5u l={len} ng=1
vdp dp 0 -0.6
vgp gp 0 0
xp dp gp 0 0 sg13_lv_pmos w=5u l={len} ng=1

* dtmost: gate, drain and n-well at ground, source swept
vdt at 0 0
xdt 0 0 at 0 sg13_lv_pmos w=5u l={len} ng=1

.control
foreach l 0.13u 0.5u 1u 2u 4u 8u
  alterparam len=$l
  reset

  * step vgs one operating point at a time, since dc sweeps keep no PSP internals
  set vg = 0.1
  repeat 101
    alter vgn dc = $vg
    alter vgp dc = -$vg
    op
    echo nmos $l $vg $&@n.xn.nsg13_lv_nmos[ids] $&@n.xn.nsg13_lv_nmos[gm] $&@n.xn.nsg13_lv_nmos[gds] $&@n.xn.nsg13_lv_nmos[vdss] $&@n.xn.nsg13_lv_nmos[cgg]
    echo pmos $l $vg $&@n.xp.nsg13_lv_pmos[ids] $&@n.xp.nsg13_lv_pmos[gm] $&@n.xp.nsg13_lv_pmos[gds] $&@n.xp.nsg13_lv_pmos[vdss] $&@n.xp.nsg13_lv_pmos[cgg]
    destroy
    let next = $vg + 0.01
    set vg = $&next
  end

  * dtmost current against source voltage at three temperatures
  foreach t -20 27 85
    option temp=$t
    set vs = 0.1
    repeat 31
      alter vdt dc = $vs
      op
      echo dtmost $l $t $vs $&i(vdt)
      destroy
      let next = $vs + 0.01
      set vs = $&next
    end
  end
  option temp=27
end
.endc
.end
