trim_level: the photodiode stack's open-circuit voltage at the trim's reference light
.include $ROOT/benches/photodiode.inc

vlight light 0 {light}
xstack open light 0 photodiode_stack

.control
set num_threads=1
op
let voc = v(open)
echo "voc_v = $&voc"
.endc
.end
