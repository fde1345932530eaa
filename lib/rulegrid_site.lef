SITE rgCmlSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.420 BY 18.900 ;
END rgCmlSite
