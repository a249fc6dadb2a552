* stand-in
.include ota_fixture.spice
.end
