* stand-in
.include fixture.spice
.end
