* noise run: the deck's header as signoff writes it, for the noise sum check
.temp 27
.include cells.spice
.end
