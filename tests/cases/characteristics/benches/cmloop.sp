* stand-in
.include node_fixture.spice
.end
