# a configuration without [models]
name = "lipipe"
