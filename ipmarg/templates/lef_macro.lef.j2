# {{ m.name }}: abstract of the ipmarg SRAM block, read off its layout by `ipmarg views` (ipmarg/views/lef.py).
# SIZE = prBoundary; pins = <metal>.pin shapes under their labels; OBS = every metal shape, fill included, less a clearance around pins
# (gaps narrower than a wire of the layer closed).
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO {{ m.name }}
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN {{ m.name }} 0 0 ;
  SIZE {{ m.width|f3 }} BY {{ m.height|f3 }} ;
  SYMMETRY X Y ;
{% for lname, (port, geoms) in m.pins.items() %}
  PIN {{ lname }}
    DIRECTION {{ port.direction }} ;
    USE {{ port.use }} ;
{% if port.use in ("POWER", "GROUND") %}
    SHAPE ABUTMENT ;
{% endif %}
{% if geoms %}
    PORT
{% for layer, shapes in geoms %}
      LAYER {{ layer }} ;
{% for kind, c in shapes %}
        {{ kind }} {% for v in c %}{{ v|f3 }} {% endfor %};
{% endfor %}
{% endfor %}
    END
{% endif %}
  END {{ lname }}
{% endfor %}
  OBS
{% for layer, shapes in m.obs.items() %}
    LAYER {{ layer }} ;
{% for kind, c in shapes %}
      {{ kind }} {% for v in c %}{{ v|f3 }} {% endfor %};
{% endfor %}
{% endfor %}
  END
END {{ m.name }}

END LIBRARY
