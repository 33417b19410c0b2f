* Mixer load of one output pair: npn13G2 switching pair at vmix
.subckt mixer_load BASEP BASEN VSS vmix=1.5
vcollector col VSS {vmix}
vbias bias VSS {vmix-0.3}
rbp BASEP bias 5k
rbn BASEN bias 5k
xqp col BASEP emitter VSS npn13G2
xqn col BASEN emitter VSS npn13G2
itail emitter VSS 0.5m
.ends mixer_load
