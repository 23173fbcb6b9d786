Sakvel noise figure at 6 GHz, Q-of-10 code
.include benches/lib/frame.inc
.include benches/lib/enable_high.inc
vin sp sn dc 0 ac 1
.include benches/lib/center6g.inc

.control
set num_threads=1
noise v(outp,outn) vin lin 3 5.99g 6.01g
setplot noise1
wrdata noise_input.dat inoise_spectrum

* follower output common mode, for the pin table
op
let outp_dc = v(outp)
let outn_dc = v(outn)
echo "follower outputs at DC: outp $&outp_dc V, outn $&outn_dc V"
.endc
.end
