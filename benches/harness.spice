* whole-circuit test fixture: the monitor on its feeds

.include top.spice
.include feeds.spice

xdut avdd avss vrail vref clk en code1 code2 code3 code4 code5 code6 code7 droop_monitor
