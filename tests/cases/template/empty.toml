# Empty: the template holds no keys.
