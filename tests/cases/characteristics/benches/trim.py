FIXTURE = "fixture.spice"
