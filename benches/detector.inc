* bench detector model: SiPM array, source resistance, dark current

* 150 pF array, 10 ohm to IN; idark leaves det as a DC dark current
.subckt detector in det idark=0
cdet det 0 150p
rdet det in 10
idark det 0 dc {idark}
.ends detector

* standard pulse taken out of det from t0: q*(exp(-t/3n) - exp(-t/0.3n))/2.7n
* The breakpoints of a PWL make the simulator land on the pulse, which a
* behavioural source would not. The points hold the charge within 0.2 %.
.subckt stdpulse det q=0 t0=0
.func shape(t) {(exp(-t/3n) - exp(-t/0.3n))/2.7n}
ipulse det 0 pwl(0 0 {t0} 0
+ {t0+0.1n} {q*shape(0.1n)} {t0+0.2n} {q*shape(0.2n)} {t0+0.3n} {q*shape(0.3n)}
+ {t0+0.4n} {q*shape(0.4n)} {t0+0.5n} {q*shape(0.5n)} {t0+0.6n} {q*shape(0.6n)}
+ {t0+0.7n} {q*shape(0.7n)} {t0+0.8n} {q*shape(0.8n)} {t0+0.9n} {q*shape(0.9n)}
+ {t0+1n} {q*shape(1n)} {t0+1.2n} {q*shape(1.2n)} {t0+1.4n} {q*shape(1.4n)}
+ {t0+1.6n} {q*shape(1.6n)} {t0+1.8n} {q*shape(1.8n)} {t0+2n} {q*shape(2n)}
+ {t0+2.3n} {q*shape(2.3n)} {t0+2.6n} {q*shape(2.6n)} {t0+3n} {q*shape(3n)}
+ {t0+3.4n} {q*shape(3.4n)} {t0+3.8n} {q*shape(3.8n)} {t0+4.2n} {q*shape(4.2n)}
+ {t0+4.7n} {q*shape(4.7n)} {t0+5.2n} {q*shape(5.2n)} {t0+5.7n} {q*shape(5.7n)}
+ {t0+6.3n} {q*shape(6.3n)} {t0+7n} {q*shape(7n)} {t0+7.7n} {q*shape(7.7n)}
+ {t0+8.5n} {q*shape(8.5n)} {t0+9.5n} {q*shape(9.5n)} {t0+10.5n} {q*shape(10.5n)}
+ {t0+12n} {q*shape(12n)} {t0+13.5n} {q*shape(13.5n)} {t0+15n} {q*shape(15n)}
+ {t0+17n} {q*shape(17n)} {t0+19n} {q*shape(19n)} {t0+22n} {q*shape(22n)}
+ {t0+25n} {q*shape(25n)} {t0+29n} {q*shape(29n)} {t0+34n} {q*shape(34n)}
+ {t0+40n} {q*shape(40n)} {t0+48n} {q*shape(48n)} {t0+60n} 0)
.ends stdpulse
