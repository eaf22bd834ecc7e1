meridian-trim divider ratio error

* force the output
vout VOUT 0 0.6
xdiv VOUT fb 0 divider

* load fb with its wire to the input switches
xw1 fb 0 cparasitic c=5f

.control
op
let error_mv = 1e3*(0.072/v(fb) - 0.6)
echo "fb at 0.6 V output: $&v(fb) V"
print error_mv
.endc
.end
