# a limits file whose corners are lost: a row but no [[corner]] table
kind = "analog"
kit = "sky130"

[[row]]
name = "gm"
