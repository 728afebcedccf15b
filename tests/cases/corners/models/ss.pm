* Placeholder model file for the corner table tests
