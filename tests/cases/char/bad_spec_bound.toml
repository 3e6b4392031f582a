[[spec]]
name = "chain_200"
figure = "chain.depth_200"
min = "four"
