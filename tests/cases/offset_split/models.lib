* A hand-written case for tests/offset_split.test in the form of the kit's
* transistor mismatch file
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 ad=0
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w='agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + delvto='agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 ad=0
    Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
      + factuo='agauss(1, sg13g2_lv_pmos_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
