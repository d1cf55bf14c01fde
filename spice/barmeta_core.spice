* barmeta_core: samplers, CDACs, comparator, deadline and detector joined
.subckt barmeta_core vinp vinn trk clkc swp6 swp5 swp4 swp3 swp2 swp1 swp0 swn6 swn5 swn4 swn3 swn2 swn1 swn0
+ dl rdy bit vref vdd vss

* sampling
xsp vinp topp trk vdd vss sampler
xsn vinn topn trk vdd vss sampler

* capacitive DAC, one side each
xdp topp swp6 swp5 swp4 swp3 swp2 swp1 swp0 vref vdd vss cdac
xdn topn swn6 swn5 swn4 swn3 swn2 swn1 swn0 vref vdd vss cdac

* decision
xcmp topp topn clkc outp outn prep pren vdd vss comparator
xdl prep pren clkc dl vdd vss deadline
xdet outp outn dl clkc rdy bit vdd vss detector
.ends barmeta_core
