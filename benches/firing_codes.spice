* Firing codes by N, written by python3 -m oshspur.top from FIRING_OFFSETS
.param tp0={nn==12 ? 11 : nn==13 ? 0 : nn==14 ? 0 : nn==15 ? 0 : nn==16 ? 0 : -1}
.param tp1={nn==12 ? 2 : nn==13 ? 3 : nn==14 ? 3 : nn==15 ? 4 : nn==16 ? 4 : -1}
.param tp2={nn==12 ? 5 : nn==13 ? 6 : nn==14 ? 7 : nn==15 ? 7 : nn==16 ? 8 : -1}
.param tp3={nn==12 ? 8 : nn==13 ? 9 : nn==14 ? 10 : nn==15 ? 11 : nn==16 ? 12 : -1}
.param sl0={nn==12 ? 3 : nn==13 ? 0 : nn==14 ? 0 : nn==15 ? 1 : nn==16 ? 1 : -1}
.param sl1={nn==12 ? 3 : nn==13 ? 1 : nn==14 ? 2 : nn==15 ? 0 : nn==16 ? 1 : -1}
.param sl2={nn==12 ? 3 : nn==13 ? 2 : nn==14 ? 0 : nn==15 ? 3 : nn==16 ? 1 : -1}
.param sl3={nn==12 ? 3 : nn==13 ? 3 : nn==14 ? 2 : nn==15 ? 2 : nn==16 ? 1 : -1}
