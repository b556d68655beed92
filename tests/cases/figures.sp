deck that prints one good figure and one garbled figure
vdd vdd 0 1
rload vdd 0 1k
.control
set num_threads=1
op
echo "good = 1.5e-03"
echo "garbled = 0.4.0"
.endc
.end
