"""Block flow of idcap."""
