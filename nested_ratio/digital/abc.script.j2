strash
&get -n
&fraig -x
&put
scorr
dc2
dretime
strash
dch -f
map
topo
