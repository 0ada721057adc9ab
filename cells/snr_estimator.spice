* snr estimator top level, one optical sector
.subckt snr_estimator VDD VSS PD VSP VSN IREF CHOP OUTP OUTN
Xbias VDD VSS IREF ibt ibs ibg ibo vreft vcmy vrefo bias
Xtia VDD VSS PD vreft ibt xp xn ambient_tia
Xsquarer VDD VSS VSP VSN CHOP vrefo ibs lp ln squarer
Xdivider VDD VSS xp xn lp ln CHOP vcmy ibg ibo y divider_core
* OUTN follows VCMY itself, so the divider current on it is no output error
Xaverager VSS y vcmy OUTP OUTN averager

* estimated wire loads
Cwchop CHOP VSS 120f
Cwlp lp VSS 25f
Cwln ln VSS 25f
Cwxp xp VSS 30f
Cwxn xn VSS 30f
Cwy y VSS 30f
Cwcmy vcmy VSS 60f
.ends snr_estimator
