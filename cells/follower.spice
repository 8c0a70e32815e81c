.subckt follower gate out vbp en_b vdd vss
xcs tail vbp vdd vdd sg13_lv_pmos w=72u l=0.5u ng=16     ; 54 uA at MODE = 1, wide for a low Vdsat at the top of the swing
xs6 out en_b tail vdd sg13_lv_pmos w=28.8u l=0.13u ng=8  ; in series, so VBP does not see the switching
xsf vss gate out out sg13_lv_pmos w=14.4u l=0.25u ng=4   ; well tied to source, no body effect
.ends follower
