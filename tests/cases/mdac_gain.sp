mdac_gain known answer: ideal residues on the bench's schedule
.param tclk=167n t0={10n+6*tclk}
.param x1=0.5 b1=0 a1=-1 x2=1 b2=1 a2=1 b3=0.5 a3=0 b4=-1

* top plates: bank A's closes through every phase 1, bank B's through every phase 2,
* each opening 3 ns after its phase ends
va_top a_top 0 pulse(0 3.3 {t0+3n} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
vb_top b_top 0 pulse(0 3.3 {t0+3n+tclk/2} 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
vavdd avdd 0 3.3

* differential output, one level a phase from 1.2 to 7.1, each taken up 8 ns
* into its phase, after the last one was frozen, and split about 1.65 V
.param s12={t0+1.5*tclk+8n} s21={t0+2*tclk+8n} s22={t0+2.5*tclk+8n} s32={t0+3.5*tclk+8n} s41={t0+4*tclk+8n}
.param s42={t0+4.5*tclk+8n} s61={t0+6*tclk+8n} s62={t0+6.5*tclk+8n} s71={t0+7*tclk+8n}
vvd vd 0 pwl(0 0 {s12} 0 {s12+2n} {x1} {s21} {x1} {s21+2n} {b1} {s22} {b1} {s22+2n} {a1}
+ {s32} {a1} {s32+2n} {x2} {s41} {x2} {s41+2n} {b2} {s42} {b2} {s42+2n} {a2}
+ {s61} {a2} {s61+2n} {b3} {s62} {b3} {s62+2n} {a3} {s71} {a3} {s71+2n} {b4})
eoutp outp cm vd 0 0.5
eoutn outn cm vd 0 -0.5
vcm cm 0 1.65
