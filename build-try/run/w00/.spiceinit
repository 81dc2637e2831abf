set num_threads=1
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
