* read and write wordline drivers of the 64 rows

.subckt row_drivers
+ RIN0 RIN1 RIN2 RIN3 RIN4 RIN5 RIN6 RIN7 RIN8 RIN9 RIN10 RIN11 RIN12 RIN13 RIN14 RIN15
+ RIN16 RIN17 RIN18 RIN19 RIN20 RIN21 RIN22 RIN23 RIN24 RIN25 RIN26 RIN27 RIN28 RIN29 RIN30 RIN31
+ RIN32 RIN33 RIN34 RIN35 RIN36 RIN37 RIN38 RIN39 RIN40 RIN41 RIN42 RIN43 RIN44 RIN45 RIN46 RIN47
+ RIN48 RIN49 RIN50 RIN51 RIN52 RIN53 RIN54 RIN55 RIN56 RIN57 RIN58 RIN59 RIN60 RIN61 RIN62 RIN63
+ WIN0 WIN1 WIN2 WIN3 WIN4 WIN5 WIN6 WIN7 WIN8 WIN9 WIN10 WIN11 WIN12 WIN13 WIN14 WIN15
+ WIN16 WIN17 WIN18 WIN19 WIN20 WIN21 WIN22 WIN23 WIN24 WIN25 WIN26 WIN27 WIN28 WIN29 WIN30 WIN31
+ WIN32 WIN33 WIN34 WIN35 WIN36 WIN37 WIN38 WIN39 WIN40 WIN41 WIN42 WIN43 WIN44 WIN45 WIN46 WIN47
+ WIN48 WIN49 WIN50 WIN51 WIN52 WIN53 WIN54 WIN55 WIN56 WIN57 WIN58 WIN59 WIN60 WIN61 WIN62 WIN63
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28 RWL29 RWL30 RWL31
+ RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44 RWL45 RWL46 RWL47
+ RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60 RWL61 RWL62 RWL63
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30 WWL31
+ WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46 WWL47
+ WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62 WWL63
+ VDDWL VSS

* read wordlines
xrwl0 RIN0 RWL0 VDDWL VSS wl_driver
xrwl1 RIN1 RWL1 VDDWL VSS wl_driver
xrwl2 RIN2 RWL2 VDDWL VSS wl_driver
xrwl3 RIN3 RWL3 VDDWL VSS wl_driver
xrwl4 RIN4 RWL4 VDDWL VSS wl_driver
xrwl5 RIN5 RWL5 VDDWL VSS wl_driver
xrwl6 RIN6 RWL6 VDDWL VSS wl_driver
xrwl7 RIN7 RWL7 VDDWL VSS wl_driver
xrwl8 RIN8 RWL8 VDDWL VSS wl_driver
xrwl9 RIN9 RWL9 VDDWL VSS wl_driver
xrwl10 RIN10 RWL10 VDDWL VSS wl_driver
xrwl11 RIN11 RWL11 VDDWL VSS wl_driver
xrwl12 RIN12 RWL12 VDDWL VSS wl_driver
xrwl13 RIN13 RWL13 VDDWL VSS wl_driver
xrwl14 RIN14 RWL14 VDDWL VSS wl_driver
xrwl15 RIN15 RWL15 VDDWL VSS wl_driver
xrwl16 RIN16 RWL16 VDDWL VSS wl_driver
xrwl17 RIN17 RWL17 VDDWL VSS wl_driver
xrwl18 RIN18 RWL18 VDDWL VSS wl_driver
xrwl19 RIN19 RWL19 VDDWL VSS wl_driver
xrwl20 RIN20 RWL20 VDDWL VSS wl_driver
xrwl21 RIN21 RWL21 VDDWL VSS wl_driver
xrwl22 RIN22 RWL22 VDDWL VSS wl_driver
xrwl23 RIN23 RWL23 VDDWL VSS wl_driver
xrwl24 RIN24 RWL24 VDDWL VSS wl_driver
xrwl25 RIN25 RWL25 VDDWL VSS wl_driver
xrwl26 RIN26 RWL26 VDDWL VSS wl_driver
xrwl27 RIN27 RWL27 VDDWL VSS wl_driver
xrwl28 RIN28 RWL28 VDDWL VSS wl_driver
xrwl29 RIN29 RWL29 VDDWL VSS wl_driver
xrwl30 RIN30 RWL30 VDDWL VSS wl_driver
xrwl31 RIN31 RWL31 VDDWL VSS wl_driver
xrwl32 RIN32 RWL32 VDDWL VSS wl_driver
xrwl33 RIN33 RWL33 VDDWL VSS wl_driver
xrwl34 RIN34 RWL34 VDDWL VSS wl_driver
xrwl35 RIN35 RWL35 VDDWL VSS wl_driver
xrwl36 RIN36 RWL36 VDDWL VSS wl_driver
xrwl37 RIN37 RWL37 VDDWL VSS wl_driver
xrwl38 RIN38 RWL38 VDDWL VSS wl_driver
xrwl39 RIN39 RWL39 VDDWL VSS wl_driver
xrwl40 RIN40 RWL40 VDDWL VSS wl_driver
xrwl41 RIN41 RWL41 VDDWL VSS wl_driver
xrwl42 RIN42 RWL42 VDDWL VSS wl_driver
xrwl43 RIN43 RWL43 VDDWL VSS wl_driver
xrwl44 RIN44 RWL44 VDDWL VSS wl_driver
xrwl45 RIN45 RWL45 VDDWL VSS wl_driver
xrwl46 RIN46 RWL46 VDDWL VSS wl_driver
xrwl47 RIN47 RWL47 VDDWL VSS wl_driver
xrwl48 RIN48 RWL48 VDDWL VSS wl_driver
xrwl49 RIN49 RWL49 VDDWL VSS wl_driver
xrwl50 RIN50 RWL50 VDDWL VSS wl_driver
xrwl51 RIN51 RWL51 VDDWL VSS wl_driver
xrwl52 RIN52 RWL52 VDDWL VSS wl_driver
xrwl53 RIN53 RWL53 VDDWL VSS wl_driver
xrwl54 RIN54 RWL54 VDDWL VSS wl_driver
xrwl55 RIN55 RWL55 VDDWL VSS wl_driver
xrwl56 RIN56 RWL56 VDDWL VSS wl_driver
xrwl57 RIN57 RWL57 VDDWL VSS wl_driver
xrwl58 RIN58 RWL58 VDDWL VSS wl_driver
xrwl59 RIN59 RWL59 VDDWL VSS wl_driver
xrwl60 RIN60 RWL60 VDDWL VSS wl_driver
xrwl61 RIN61 RWL61 VDDWL VSS wl_driver
xrwl62 RIN62 RWL62 VDDWL VSS wl_driver
xrwl63 RIN63 RWL63 VDDWL VSS wl_driver

* write wordlines
xwwl0 WIN0 WWL0 VDDWL VSS wwl_driver
xwwl1 WIN1 WWL1 VDDWL VSS wwl_driver
xwwl2 WIN2 WWL2 VDDWL VSS wwl_driver
xwwl3 WIN3 WWL3 VDDWL VSS wwl_driver
xwwl4 WIN4 WWL4 VDDWL VSS wwl_driver
xwwl5 WIN5 WWL5 VDDWL VSS wwl_driver
xwwl6 WIN6 WWL6 VDDWL VSS wwl_driver
xwwl7 WIN7 WWL7 VDDWL VSS wwl_driver
xwwl8 WIN8 WWL8 VDDWL VSS wwl_driver
xwwl9 WIN9 WWL9 VDDWL VSS wwl_driver
xwwl10 WIN10 WWL10 VDDWL VSS wwl_driver
xwwl11 WIN11 WWL11 VDDWL VSS wwl_driver
xwwl12 WIN12 WWL12 VDDWL VSS wwl_driver
xwwl13 WIN13 WWL13 VDDWL VSS wwl_driver
xwwl14 WIN14 WWL14 VDDWL VSS wwl_driver
xwwl15 WIN15 WWL15 VDDWL VSS wwl_driver
xwwl16 WIN16 WWL16 VDDWL VSS wwl_driver
xwwl17 WIN17 WWL17 VDDWL VSS wwl_driver
xwwl18 WIN18 WWL18 VDDWL VSS wwl_driver
xwwl19 WIN19 WWL19 VDDWL VSS wwl_driver
xwwl20 WIN20 WWL20 VDDWL VSS wwl_driver
xwwl21 WIN21 WWL21 VDDWL VSS wwl_driver
xwwl22 WIN22 WWL22 VDDWL VSS wwl_driver
xwwl23 WIN23 WWL23 VDDWL VSS wwl_driver
xwwl24 WIN24 WWL24 VDDWL VSS wwl_driver
xwwl25 WIN25 WWL25 VDDWL VSS wwl_driver
xwwl26 WIN26 WWL26 VDDWL VSS wwl_driver
xwwl27 WIN27 WWL27 VDDWL VSS wwl_driver
xwwl28 WIN28 WWL28 VDDWL VSS wwl_driver
xwwl29 WIN29 WWL29 VDDWL VSS wwl_driver
xwwl30 WIN30 WWL30 VDDWL VSS wwl_driver
xwwl31 WIN31 WWL31 VDDWL VSS wwl_driver
xwwl32 WIN32 WWL32 VDDWL VSS wwl_driver
xwwl33 WIN33 WWL33 VDDWL VSS wwl_driver
xwwl34 WIN34 WWL34 VDDWL VSS wwl_driver
xwwl35 WIN35 WWL35 VDDWL VSS wwl_driver
xwwl36 WIN36 WWL36 VDDWL VSS wwl_driver
xwwl37 WIN37 WWL37 VDDWL VSS wwl_driver
xwwl38 WIN38 WWL38 VDDWL VSS wwl_driver
xwwl39 WIN39 WWL39 VDDWL VSS wwl_driver
xwwl40 WIN40 WWL40 VDDWL VSS wwl_driver
xwwl41 WIN41 WWL41 VDDWL VSS wwl_driver
xwwl42 WIN42 WWL42 VDDWL VSS wwl_driver
xwwl43 WIN43 WWL43 VDDWL VSS wwl_driver
xwwl44 WIN44 WWL44 VDDWL VSS wwl_driver
xwwl45 WIN45 WWL45 VDDWL VSS wwl_driver
xwwl46 WIN46 WWL46 VDDWL VSS wwl_driver
xwwl47 WIN47 WWL47 VDDWL VSS wwl_driver
xwwl48 WIN48 WWL48 VDDWL VSS wwl_driver
xwwl49 WIN49 WWL49 VDDWL VSS wwl_driver
xwwl50 WIN50 WWL50 VDDWL VSS wwl_driver
xwwl51 WIN51 WWL51 VDDWL VSS wwl_driver
xwwl52 WIN52 WWL52 VDDWL VSS wwl_driver
xwwl53 WIN53 WWL53 VDDWL VSS wwl_driver
xwwl54 WIN54 WWL54 VDDWL VSS wwl_driver
xwwl55 WIN55 WWL55 VDDWL VSS wwl_driver
xwwl56 WIN56 WWL56 VDDWL VSS wwl_driver
xwwl57 WIN57 WWL57 VDDWL VSS wwl_driver
xwwl58 WIN58 WWL58 VDDWL VSS wwl_driver
xwwl59 WIN59 WWL59 VDDWL VSS wwl_driver
xwwl60 WIN60 WWL60 VDDWL VSS wwl_driver
xwwl61 WIN61 WWL61 VDDWL VSS wwl_driver
xwwl62 WIN62 WWL62 VDDWL VSS wwl_driver
xwwl63 WIN63 WWL63 VDDWL VSS wwl_driver
.ends
