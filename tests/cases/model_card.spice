.model sialdo_fit sialdo gm1=0.00018578342 r1=988405.1 c1=8.4917728e-13 s1_level=0.76252994 fmirror=32927501 cff=3.9559e-12 rff=20000 gvss=9.1317e-06 cin=4.3719119e-13 itail=3.9332557e-05 vos=0.00029196029 vnoise=1.6628141e-08 fcorner=70432.242 cm=4.4714579e-12 rz=1 beta2=0.0027096365 vt2=0.62867537 i2=8.1623741e-06 g2=2.094435e-05 adapt=0.029443485 cc=8.0244262e-12 cn=8.4040597e-13 rhp=203628.98 gmf=0.00085686644 fpole=59327505 vexp_source=0.40075337 ilim_sink=4.9508715e-05 ilim_source=0.0014619342 ilim=0.014685 glim=0.01 ilim_knee=0.0003 beta=0.074355156 vth=0.58665255 nslope=1.3849886 lambda=0.043461477 cgs_light=1.220457e-12 cgs_heavy=1.682146e-12 cgd=1.6797546e-13 i_light=0.00011991556 i_heavy=0.0050199156 rtop=30127.229 rbottom=30127.162 cout=1.0063985e-10 trim_lsb=3.8167e-08 trim_fraction=0.3312
.model sialdo_tia sialdo_load
