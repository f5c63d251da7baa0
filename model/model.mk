# Behavioural oscillator model

# The model is compiled under a private name and then renamed, because
# parallel benches can ask for it at the same time.
build/model/vco.osdi: model/vco.va
	mkdir -p $(@D)
	openvaf $< -o $(@D)/vco.$$$$.osdi && mv -f $(@D)/vco.$$$$.osdi $@

build/model/vco_bands.osdi: model/vco_bands.va
	mkdir -p $(@D)
	openvaf $< -o $(@D)/vco_bands.$$$$.osdi && mv -f $(@D)/vco_bands.$$$$.osdi $@
