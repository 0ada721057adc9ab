* test card of another model
.model nch nmos level=1 vto=0.5
